# ============================================================================
# test_review_measures.py
# Known-answer tests of the design-review bench decks
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest
from scipy.optimize import brentq

from deckrun import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VDD = 1.8

HEADROOM_CELLS = {"eurygain.spice": "standin_review_headroom.spice"}
BRANCH_CELLS = {"eurygain.spice": "standin_review_branches.spice"}
SLICE_CELLS = {"wlr_ota.spice": "standin_review_wlr_ota.spice",
               "bias.spice": "standin_review_bias.spice"}


# ---------------------------------------------------------------- running a deck

def simulate(tmp_path, deck, cells, params=None, overrides=None, temp=27, edit=None):
    """Run a copy of a bench deck with each cell file replaced by its stand-in.

    params go ahead of the deck, overrides after it, where a later .param
    wins. edit, if given, changes the stand-in text of every cell.
    """
    sources = [BENCHES / deck, BENCHES / "op_check.inc"] + ([BENCHES / "board.spice"] if "eurygain.spice" in cells else [])
    for source in sources:
        assert source.is_file(), f"{source} is missing"

    benches = tmp_path / "benches"
    folder = tmp_path / "cells"
    benches.mkdir()
    folder.mkdir()
    for source in sources:
        shutil.copy(source, benches / source.name)
    for cell, standin in cells.items():
        text = (CASES / standin).read_text()
        (folder / cell).write_text(edit(text) if edit else text)

    return run_deck(benches, "review bench on an ideal stand-in", deck, VDD, temp, params, overrides)


def drop_line(text, start):
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"no single line starts with {start!r}"
    return "\n".join(kept) + "\n"


def test_missing_deck_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, "absent.sp", HEADROOM_CELLS)


# ---------------------------------------------------------------- headroom.sp

# Level and depth of each tail drop in the stand-in, in V
DROPS = {
    "headroom_g1": (0.30, 0.02),
    "headroom_g2": (0.32, 0.03),
    "headroom_g3": (0.40, 0.05),
    "headroom_cm": (0.60, 0.04),
    "headroom_g5": (0.50, 0.01),
}

# Peak-to-peak current of each finger in the stand-in, in percent of its mean
SWINGS = {
    "swing_unit_g1_pct": 0.4,
    "swing_unit_g2_pct": 0.6,
    "swing_load_g1_pct": 0.8,
    "swing_load_g2_pct": 1.2,
    "swing_tail_g3_pct": 1.6,
}


@pytest.mark.parametrize("code", [0, 3])
@pytest.mark.parametrize("early_dip, late_dip", [(0.2, 0.0), (0.0, 0.1)])
def test_headroom_last_period(tmp_path, code, early_dip, late_dip):
    run = simulate(tmp_path, "headroom.sp", HEADROOM_CELLS,
                   {"early_dip": early_dip, "late_dip": late_dip}, {"code": code})
    run.assert_clean()
    for name, (level, depth) in DROPS.items():
        assert run.value(name) == pytest.approx(level - depth - late_dip, abs=1e-5), name
    for name, swing in SWINGS.items():
        assert run.value(name) == pytest.approx(swing, abs=2e-3), name
    assert run.value("out_pp_mv") == pytest.approx(400, abs=0.05)


def test_headroom_missing_tail_fails(tmp_path):
    run = simulate(tmp_path, "headroom.sp", HEADROOM_CELLS, {"early_dip": 0, "late_dip": 0},
                   edit=lambda text: drop_line(text, "xcm "))
    run.assert_fails("headroom_cm")


@pytest.mark.parametrize("finger, figure", [("xl9p ", "swing_load_g2_pct"),
                                            ("xt3pa ", "swing_tail_g3_pct")])
def test_headroom_missing_finger_fails(tmp_path, finger, figure):
    run = simulate(tmp_path, "headroom.sp", HEADROOM_CELLS, {"early_dip": 0, "late_dip": 0},
                   edit=lambda text: drop_line(text, finger))
    run.assert_fails(figure)


# ---------------------------------------------------------------- branches.sp

# Sum of the stand-in's device levels in each branch, in uA
BRANCHES = {
    "g1_tail_ua":      24 * 0.070,
    "g2_tail_ua":      3 * 0.071,
    "g1_load_ua":      16 * 0.068,
    "g2_load_ua":      2 * 0.069,
    "g3p_tail_ua":     0.210 + 0.209 + 0.071 + 0.070 + 0.072,
    "g3n_tail_ua":     0.205 + 0.204 + 0.069 + 0.068 + 0.067,
    "g3p_mirror_ua":   0.130 + 0.131,
    "g3n_mirror_ua":   0.135 + 0.136,
    "cm_tail_ua":      4 * 0.072,
    "cm_fixed_ua":     0.023 + 0.024 + 0.070 + 0.071,
    "g5_tail_ua":      0.066,
    "g5_load_ua":      0.025 + 0.026,
    "g4_tail_ua":      0.001 + 0.0005,
    "g4_mirror_ua":    0.0004 + 0.0003,
    "reference_ua":    0.100,
    "cascode_bias_ua": 0.075 + 0.073,
    "g3_bias_ua":      0.065 + 0.0002 + 0.0003 + 0.0004 + 0.0005 + 0.0006 + 0.0007 + 0.0008 + 0.0009
                       + 0.0011 + 0.0012 + 0.0013 + 0.0014,
    "g4_divider_ua":   0.101 + 0.012,
}
REST_UA = VDD / 3.6e6 * 1e6


def test_branches_known_currents(tmp_path):
    run = simulate(tmp_path, "branches.sp", BRANCH_CELLS)
    run.assert_clean()
    for name, current in BRANCHES.items():
        assert run.value(name) == pytest.approx(current, abs=1e-4), name
    assert run.value("rest_ua") == pytest.approx(REST_UA, abs=1e-4)
    # Each device's drain junction adds about 2 pA of gmin current to the supply.
    assert run.value("idd_ua") == pytest.approx(sum(BRANCHES.values()) + REST_UA, abs=5e-4)


@pytest.mark.parametrize("device", ["xl9n ", "xt3pe ", "xd3f "])
def test_branches_missing_device_fails(tmp_path, device):
    run = simulate(tmp_path, "branches.sp", BRANCH_CELLS,
                   edit=lambda text: drop_line(text, device))
    run.assert_fails("rest_ua")


# ---------------------------------------------------------------- slice.sp

ARM = 63e-9
TAIL = 3 * 70e-9
GM = 150e-9
WHITE = 100e3
COLOR = 1e6
COLOR_HZ = 100.0


def slice_params(slope, quiet=0.0):
    return {"standin_gm": GM, "standin_slope": slope, "standin_arm": ARM,
            "standin_white": WHITE, "standin_color": COLOR,
            "standin_cap": 1 / (2 * math.pi * COLOR_HZ * COLOR), "standin_quiet": quiet}


def input_density(frequency, kelvin):
    four_kt = 4 * BOLTZMANN * kelvin
    return math.sqrt(four_kt * WHITE + four_kt * COLOR / (1 + (frequency / COLOR_HZ) ** 2))


@pytest.mark.parametrize("slope", [-0.4, 0.3])
def test_slice_figures(tmp_path, slope):
    run = simulate(tmp_path, "slice.sp", SLICE_CELLS, slice_params(slope))
    run.assert_clean()
    linear_range = (2 / 3) * TAIL / GM
    white = input_density(10e3, 300.15)
    low = input_density(100, 300.15)
    assert run.value("itail_na") == pytest.approx(1e9 * TAIL, rel=1e-4)
    assert run.value("armfrac") == pytest.approx(ARM / TAIL, rel=1e-4)
    assert run.value("gm_ns") == pytest.approx(1e9 * GM, rel=1e-4)
    assert run.value("vl") == pytest.approx(linear_range, rel=1e-4)
    assert run.value("s_per_v") == pytest.approx(slope, abs=1e-4)
    assert run.value("tail_headroom") == pytest.approx(0.3, abs=1e-5)
    assert run.value("vn_10k_nv") == pytest.approx(1e9 * white, rel=1e-4)
    assert run.value("vn_100_nv") == pytest.approx(1e9 * math.sqrt(low ** 2 - white ** 2), rel=1e-4)
    assert run.value("n_eff") == pytest.approx(white ** 2 * TAIL / (1.5 * CHARGE * linear_range ** 2),
                                               rel=1e-3)
    assert run.value("res_noise_ratio") == pytest.approx(1, abs=1e-4)


def test_slice_kappa(tmp_path):
    # Level 1 with the body at the source: g_mbs / g_m = gamma / (2 sqrt(phi)) = 0.25
    run = simulate(tmp_path, "slice.sp", SLICE_CELLS, slice_params(-0.4))
    run.assert_clean()
    assert run.value("kappa") == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("quiet, temp, ratio", [(0.75, 27, 0.5), (0.0, 85, 1.0), (0.36, 85, 0.8)])
def test_slice_resistor_noise(tmp_path, quiet, temp, ratio):
    run = simulate(tmp_path, "slice.sp", SLICE_CELLS, slice_params(-0.4, quiet), temp=temp)
    run.assert_clean()
    assert run.value("res_noise_ratio") == pytest.approx(ratio, abs=1e-4)


def test_slice_missing_w_device_fails(tmp_path):
    run = simulate(tmp_path, "slice.sp", SLICE_CELLS, slice_params(-0.4),
                   edit=lambda text: text.replace("xwp ", "xwq "))
    run.assert_fails("kappa")


# ---------------------------------------------------------------- cmfb.sp

CMFB_CELLS = {"gain_stage.spice": "standin_review_cmfb.spice",
              "bias.spice": "standin_review_bias.spice"}
CM_C = 1e-12


def cmfb_params(loop_dc, pole1, pole2, sign=1, offset=0.0, sink=30e-9, source=20e-9, source0=6e-9):
    """Stand-in values for a loop gain loop_dc / ((1 + jf/pole1)(1 + jf/pole2)), cm_ax = 1."""
    resistance = 1 / (2 * math.pi * pole1 * CM_C)
    return {"cm_ax": 1.0, "cm_rx": 1 / (2 * math.pi * pole2), "cm_gt": loop_dc / resistance, "cm_r": resistance,
            "cm_c": CM_C, "cm_sign": sign, "cm_off": offset, "cm_sink": sink, "cm_source": source,
            "cm_source0": source0}


def two_pole_margin(loop_dc, pole1, pole2):
    def magnitude(x):
        f = math.exp(x)
        return abs(loop_dc / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))) - 1

    unity = math.exp(brentq(magnitude, math.log(pole1), math.log(1e9), xtol=1e-12))
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


@pytest.mark.parametrize("pole2", [20e3, 5e3])
def test_cmfb_phase_margin(tmp_path, pole2):
    loop_dc, pole1 = 100.0, 100.0
    params = cmfb_params(loop_dc, pole1, pole2, offset=5e-3)
    run = simulate(tmp_path, "cmfb.sp", CMFB_CELLS, params)
    run.assert_clean()
    assert run.value("pm_deg") == pytest.approx(two_pole_margin(loop_dc, pole1, pole2), abs=0.3)
    # The trim's transconductance at 2 kHz is the loop gain over the node's impedance.
    trim = params["cm_gt"] / abs(1 + 1j * 2e3 / pole2)
    assert run.value("trim_gm_2k_ns") == pytest.approx(1e9 * trim, rel=2e-3)
    assert run.value("cm_offset_mv") == pytest.approx(5 / (1 + loop_dc), rel=1e-3)
    assert run.value("trim_sink_na") == pytest.approx(30, rel=1e-4)
    # Each source device adds about 1 pA of gmin current to its reading.
    assert run.value("trim_net_na") == pytest.approx(4, abs=5e-3)


def test_cmfb_inverted_loop_does_not_pass(tmp_path):
    run = simulate(tmp_path, "cmfb.sp", CMFB_CELLS, cmfb_params(100.0, 100.0, 20e3, sign=-1))
    assert run.number("trim_sink_na") is not None, run.log
    assert run.number("pm_deg") is None or run.number("pm_deg") < 0, run.log


def test_cmfb_loop_below_unity_fails(tmp_path):
    run = simulate(tmp_path, "cmfb.sp", CMFB_CELLS, cmfb_params(0.5, 100.0, 20e3))
    assert run.number("trim_sink_na") is not None, run.log
    run.assert_fails("pm_deg")


def test_cmfb_missing_trim_device_fails(tmp_path):
    run = simulate(tmp_path, "cmfb.sp", CMFB_CELLS, cmfb_params(100.0, 100.0, 20e3),
                   edit=lambda text: text.replace("xmp ", "xmq "))
    run.assert_fails("trim_sink_na")


# The open loop leaves amp and amp_n at the stand-in's offset, 0.2 V above vcm.
CMFB_DEAD = {
    "vbp_at_vdd":         [("v(vdd) - 0.5 - sqrt(70n/15u)", "v(vdd)")],
    "supply_current_low": [("vss  5u", "vss  0.2u")],
    "amp_off_vcm":        [("v(vcm) + {cm_off}", "v(vcm) + 0.2"), ("{cm_sign*cm_ax}", "0")],
}


@pytest.mark.parametrize("state", CMFB_DEAD)
def test_cmfb_dead_state_fails(tmp_path, state):
    def dead(text):
        for old, new in CMFB_DEAD[state]:
            text = text.replace(old, new)
        return text

    # amp off vcm here also opens the stand-in's loop, so pm_deg has no crossing.
    run = simulate(tmp_path, "cmfb.sp", CMFB_CELLS, cmfb_params(100.0, 100.0, 20e3), edit=dead)
    run.assert_not_live(clean=state != "amp_off_vcm")
    assert run.live_checks() == [0, 0, 0], run.log


def test_cmfb_checks_each_analysis(tmp_path):
    run = simulate(tmp_path, "cmfb.sp", CMFB_CELLS, cmfb_params(100.0, 100.0, 20e3))
    run.assert_clean()
    run.assert_live(3)
