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
FIGURES = ("pm_deg", "gain_1k_less_dc_db", "bw_hz")


# ---------------------------------------------------------------- running the deck

def simulate(tmp_path, loop, bench=None, standin="standin_tbuf_loop.spice", edit=None, deck="tbuf_stb.sp"):
    """Run a copy of a test buffer bench on a stand-in tbuf at 1.8 V and 27 C.

    Stand-in parameters go ahead of the deck, bench parameters after it, where
    a later .param wins over the deck's own.
    """
    assert (BENCHES / deck).is_file(), f"{deck} is missing"

    benches = tmp_path / "benches"
    cells = tmp_path / "cells"
    benches.mkdir(parents=True)
    cells.mkdir(parents=True)
    shutil.copy(BENCHES / deck, benches / deck)
    if standin is not None:
        text = (CASES / standin).read_text()
        (cells / "tbuf.spice").write_text(edit(text) if edit else text)

    return run_deck(benches, "test buffer bench on a stand-in", deck, 1.8, params=loop, overrides=bench)


def loop_params(gain, pole1, pole2, sign=1):
    return {"loop_gain": gain, "loop_pole1": pole1, "loop_pole2": pole2, "loop_sign": sign}


# ---------------------------------------------------------------- analytic follower

def closed_loop(f, gain, pole1, pole2):
    loop = gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    return loop / (1 + loop)


def db(value):
    return 20 * np.log10(np.abs(value))


def gain_1k_less_dc(gain, pole1, pole2):
    return float(db(closed_loop(1e3, gain, pole1, pole2)) - db(closed_loop(0.0, gain, pole1, pole2)))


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
    assert run.value("gain_1k_less_dc_db") == pytest.approx(gain_1k_less_dc(gain, pole1, pole2), abs=2e-4)
    assert run.value("bw_hz") == pytest.approx(bandwidth(gain, pole1, pole2), rel=0.005)


def test_known_answers_have_both_signs():
    # A difference taken the wrong way round must fail one of the cases.
    assert gain_1k_less_dc(3, 1e3, 1e7) == pytest.approx(-10 * math.log10(17 / 16), abs=1e-3)
    assert gain_1k_less_dc(4000, 1, 500) > 5.0
    assert bandwidth(3, 1e3, 1e7) == pytest.approx(4e3, rel=1e-3)


@pytest.mark.parametrize("bus", [2, 3])
def test_other_sources(tmp_path, bus):
    loop = loop_params(3, 1e3, 1e7)
    reference = simulate(tmp_path / "outp", loop)
    run = simulate(tmp_path / "other", loop, {"bus": bus})
    reference.assert_clean()
    run.assert_clean()
    for name in FIGURES:
        assert run.value(name) == pytest.approx(reference.value(name), rel=1e-6, abs=1e-9)


def test_shift_keeps_figures(tmp_path):
    loop = loop_params(1000, 100, 400e3)
    run = simulate(tmp_path, loop, {"shift": 0.2})
    run.assert_clean()
    assert run.value("bw_hz") == pytest.approx(bandwidth(1000, 100, 400e3), rel=0.005)


# ---------------------------------------------------------------- runs that must fail

def test_bus_off_gives_no_figures(tmp_path):
    run = simulate(tmp_path, loop_params(1000, 100, 400e3), {"bus": 0})
    for name in FIGURES:
        run.assert_fails_with_error(name)


def test_no_bandwidth_inside_sweep(tmp_path):
    # Unity-gain bandwidth of 10 GHz: the follower stays flat past 100 MHz.
    run = simulate(tmp_path, loop_params(1e6, 1e4, 1e12))
    run.assert_fails_with_error("bw_hz")


def test_wrong_complement_gives_no_figures(tmp_path):
    def swapped(text):
        return text.replace("v(outp)*v(sel_outp)*v(vdd,sel_outp_n)", "v(outp)*v(sel_outp)*v(sel_outp_n)")

    run = simulate(tmp_path, loop_params(1000, 100, 400e3), edit=swapped)
    for name in FIGURES:
        run.assert_fails_with_error(name)


def test_missing_cell(tmp_path):
    run = simulate(tmp_path, loop_params(1000, 100, 400e3), standin=None)
    for name in FIGURES:
        run.assert_fails_with_error(name)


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
