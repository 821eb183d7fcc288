# ============================================================================
# test_tbuf_stb.py
# Known-answer tests of the test buffer benches
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from deckrun import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"


SWEEP_START_HZ = 1e-3
SWEEP_STOP_HZ = 100e6

# The deck's cases in sweep order: bus 1, 2, 3, each at shift -0.1, 0, +0.1 V
TAGS = ["outp_m100", "outp_0", "outp_p100", "outn_m100", "outn_0", "outn_p100",
        "vcm_m100", "vcm_0", "vcm_p100"]
BUS_OF = [0, 0, 0, 1, 1, 1, 2, 2, 2]
SHIFT_OF = [-1, 0, 1] * 3
BIAS = "standin_tbuf_bias.spice"
ARRAY = "standin_tbuf_array.spice"


# ---------------------------------------------------------------- running the deck

def simulate(tmp_path, loop, bench=None, standin="standin_tbuf_loop.spice", edit=None, deck="tbuf_stb.sp",
             bias_edit=None):
    """Run a copy of a test buffer bench on a stand-in tbuf at 1.8 V and 27 C.

    Stand-in parameters go ahead of the deck, bench parameters after it, where
    a later .param wins over the deck's own. tbuf_stb also gets stand-ins of
    the bias cell and gain_array, and op_check.inc beside it.
    """
    assert (BENCHES / deck).is_file(), f"{deck} is missing"

    benches = tmp_path / "benches"
    cells = tmp_path / "cells"
    benches.mkdir(parents=True)
    cells.mkdir(parents=True)
    shutil.copy(BENCHES / deck, benches / deck)
    shutil.copy(BENCHES / "op_check.inc", benches / "op_check.inc")
    if standin is not None:
        text = (CASES / standin).read_text()
        (cells / "tbuf.spice").write_text(edit(text) if edit else text)
        text = (CASES / BIAS).read_text()
        (cells / "bias.spice").write_text(bias_edit(text) if bias_edit else text)
        shutil.copy(CASES / ARRAY, cells / "gain_array.spice")

    return run_deck(benches, "test buffer bench on a stand-in", deck, 1.8, params=loop, overrides=bench)


def loop_params(gain, pole1, pole2, sign=1, tilt=0.0, bus_tilt=0.0):
    return {"loop_gain": gain, "loop_pole1": pole1, "loop_pole2": pole2, "loop_sign": sign,
            "loop_tilt": tilt, "loop_bus_tilt": bus_tilt}


def case_poles(pole2, tilt, bus_tilt):
    """The stand-in's second pole at each case of the sweep."""
    return [pole2 * (1 + tilt * SHIFT_OF[k] + bus_tilt * BUS_OF[k]) for k in range(len(TAGS))]


# ---------------------------------------------------------------- analytic follower

def loop_gain(f, gain, pole1, pole2):
    return gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def closed_loop(f, gain, pole1, pole2):
    loop = loop_gain(f, gain, pole1, pole2)
    return loop / (1 + loop)


def db(value):
    return 20 * np.log10(np.abs(value))


def gain_1k_less_dc(gain, pole1, pole2):
    return float(db(closed_loop(1e3, gain, pole1, pole2)) - db(closed_loop(0.0, gain, pole1, pole2)))


def phase_margin(gain, pole1, pole2):
    def excess(x):
        return abs(loop_gain(math.exp(x), gain, pole1, pole2)) - 1

    unity = math.exp(brentq(excess, math.log(pole1), math.log(1e12), xtol=1e-12))
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


def bandwidth(gain, pole1, pole2):
    """First frequency where the closed-loop gain falls 3.01 dB under its DC value."""
    def excess(x):
        return float(db(closed_loop(math.exp(x), gain, pole1, pole2))
                     - db(closed_loop(0.0, gain, pole1, pole2)) + 10 * math.log10(2))

    grid = np.linspace(math.log(SWEEP_START_HZ), math.log(SWEEP_STOP_HZ), 20001)
    below = next(index for index, x in enumerate(grid) if excess(x) < 0)
    return math.exp(brentq(excess, grid[below - 1], grid[below], xtol=1e-12))


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("gain, pole1, pole2", [
    (1000, 100, 400e3),
    (1000, 100, 70e3),
    (3, 1e3, 1e7),
    (4000, 1, 500),
], ids=["pm75", "pm45_peaking", "low_gain_droop", "resonant_near_1k"])
def test_closed_loop_figures(tmp_path, gain, pole1, pole2):
    run = simulate(tmp_path, loop_params(gain, pole1, pole2))
    run.assert_clean()
    expected = gain_1k_less_dc(gain, pole1, pole2)
    assert run.value("cases") == len(TAGS)
    for tag in TAGS:
        assert run.value(f"gain_1k_less_dc_db_{tag}") == pytest.approx(expected, abs=2e-4)
        assert run.value(f"bw_hz_{tag}") == pytest.approx(bandwidth(gain, pole1, pole2), rel=0.005)
    assert run.value("gain_1k_less_dc_db") == pytest.approx(expected, abs=2e-4)


def test_known_answers_have_both_signs():
    # A difference taken the wrong way round must fail one of the cases.
    assert gain_1k_less_dc(3, 1e3, 1e7) == pytest.approx(-10 * math.log10(17 / 16), abs=1e-3)
    assert gain_1k_less_dc(4000, 1, 500) > 5.0
    assert bandwidth(3, 1e3, 1e7) == pytest.approx(4e3, rel=1e-3)


# The second pole moves with the case, so the least margin and the largest
# gain departure fall on the first case of the sweep or on the last.
@pytest.mark.parametrize("tilt, bus_tilt, worst", [(0.5, 0.1, 0), (-0.3, -0.2, 8)],
                         ids=["worst_first", "worst_last"])
def test_sweep_takes_the_worst_case(tmp_path, tilt, bus_tilt, worst):
    gain, pole1, pole2 = 1000, 100, 70e3
    run = simulate(tmp_path, loop_params(gain, pole1, pole2, tilt=tilt, bus_tilt=bus_tilt))
    run.assert_clean()
    poles = case_poles(pole2, tilt, bus_tilt)
    margins = [phase_margin(gain, pole1, pole) for pole in poles]
    gains = [gain_1k_less_dc(gain, pole1, pole) for pole in poles]
    assert int(np.argmin(margins)) == worst and int(np.argmax(np.abs(gains))) == worst
    assert sorted(margins)[1] - margins[worst] > 2.0
    for tag, margin, departure in zip(TAGS, margins, gains):
        assert run.value(f"pm_deg_{tag}") == pytest.approx(margin, abs=0.3)
        assert run.value(f"gain_1k_less_dc_db_{tag}") == pytest.approx(departure, abs=2e-4)
    assert run.value("pm_deg") == pytest.approx(run.value(f"pm_deg_{TAGS[worst]}"), abs=1e-6)
    assert run.value("gain_1k_less_dc_db") == pytest.approx(gains[worst], abs=2e-4)


def test_worst_gain_keeps_its_sign(tmp_path):
    # The low-gain follower droops by 0.263 dB at 1 kHz at every case.
    run = simulate(tmp_path, loop_params(3, 1e3, 1e7))
    run.assert_clean()
    assert run.value("gain_1k_less_dc_db") == pytest.approx(gain_1k_less_dc(3, 1e3, 1e7), abs=2e-4)
    assert run.value("gain_1k_less_dc_db") < -0.2


# ---------------------------------------------------------------- runs that must fail

def test_no_bandwidth_inside_sweep(tmp_path):
    # Unity-gain bandwidth of 10 GHz: the follower stays flat past 100 MHz.
    run = simulate(tmp_path, loop_params(1e6, 1e4, 1e12))
    for tag in TAGS:
        run.assert_fails_with_error(f"bw_hz_{tag}")


def test_wrong_complement_gives_no_worst(tmp_path):
    def swapped(text):
        return text.replace("v(outp)*v(sel_outp)*v(vdd,sel_outp_n)", "v(outp)*v(sel_outp)*v(sel_outp_n)")

    run = simulate(tmp_path, loop_params(1000, 100, 400e3), edit=swapped)
    for name in ("pm_deg", "gain_1k_less_dc_db", "pm_deg_outp_0"):
        run.assert_fails_with_error(name)


def test_broken_vcm_path_gives_no_worst(tmp_path):
    # Without the vcm path the three vcm cases have no signal at the buffer.
    def no_vcm(text):
        return text.replace("+ v(vcm)*v(sel_vcm)*v(vdd,sel_vcm_n))", ")")

    run = simulate(tmp_path, loop_params(1000, 100, 400e3), edit=no_vcm)
    assert run.number("pm_deg_outp_0") == pytest.approx(phase_margin(1000, 100, 400e3), abs=0.3)
    for name in ("pm_deg", "gain_1k_less_dc_db", "pm_deg_vcm_0"):
        run.assert_fails_with_error(name)


def test_missing_cell(tmp_path):
    run = simulate(tmp_path, loop_params(1000, 100, 400e3), standin=None)
    for name in ("pm_deg", "gain_1k_less_dc_db", "bw_hz_outp_0"):
        run.assert_fails_with_error(name)


@pytest.mark.parametrize("old, new", [("v(vdd) - 0.9", "v(vdd)"), ("vss  5u", "vss  1u")],
                         ids=["vbp_at_vdd", "supply_current_low"])
def test_dead_bias_fails(tmp_path, old, new):
    def dead(text):
        assert old in text
        return text.replace(old, new)

    run = simulate(tmp_path, loop_params(1000, 100, 400e3), bias_edit=dead)
    run.assert_not_live()
    assert run.live_checks() == [0] * len(TAGS), run.log


def test_live_bias_passes_the_check(tmp_path):
    run = simulate(tmp_path, loop_params(1000, 100, 400e3))
    run.assert_clean()
    run.assert_live(len(TAGS))


# ---------------------------------------------------------------- tbuf_off.sp

LEAK_R = 1e9


@pytest.mark.parametrize("tap", [0.3, 0.7], ids=["worst_at_vdd", "worst_at_0v"])
def test_off_leakage_takes_larger_end(tmp_path, tap):
    run = simulate(tmp_path, {"leak_r": LEAK_R, "leak_tap": tap}, deck="tbuf_off.sp",
                   standin="standin_tbuf_leak.spice")
    run.assert_clean()
    assert run.value("atb_leak_pa") == pytest.approx(1e12 * 0.7 * 1.8 / LEAK_R, rel=1e-3)


def test_off_leakage_missing_cell(tmp_path):
    run = simulate(tmp_path, {}, deck="tbuf_off.sp", standin=None)
    run.assert_fails_with_error("atb_leak_pa")
