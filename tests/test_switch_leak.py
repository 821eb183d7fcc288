# ============================================================================
# test_switch_leak.py
# Known-answer tests of the switch leakage bench
# ============================================================================

import shutil
from pathlib import Path

import pytest

from deckrun import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "switch_leak.sp"
CASES = ROOT / "tests" / "cases"
CELLS = {"bias.spice": "standin_leak_bias.spice", "gm_core.spice": "standin_leak_core.spice"}
VDD = 1.8
TOLERANCE_NA = 0.05
FIGURES = ["vbp_na", "vcp_na", "core_vbp_na", "core_vcp_na", "bias_vbp_na", "d4p_na", "vb3_na"]

# Off groups of vb3's switches in the bench's states 0o, 3o, 0b and 3b:
# (diode groups off, trim groups off)
VB3_OFF = {"0o": (3, 2), "3o": (3, 0), "0b": (0, 3), "3b": (0, 1)}


def simulate(tmp_path, leaks_na, cells=CELLS, standin_vto=-0.5):
    """Run a copy of the deck on the stand-ins, leaks given in nA."""
    assert DECK.is_file(), f"{DECK} is missing"
    benches = tmp_path / "benches"
    folder = tmp_path / "cells"
    benches.mkdir()
    folder.mkdir()
    shutil.copy(DECK, benches / DECK.name)
    for cell, standin in cells.items():
        shutil.copy(CASES / standin, folder / cell)

    params = {name: f"{value}n" for name, value in leaks_na.items()}
    params["standin_vto"] = standin_vto
    return run_deck(benches, "switch leakage bench on stand-ins", DECK.name, VDD, params=params)


def leaks(core_vbp=(0, 0), bias_vbp=(0, 0), core_vcp=(0, 0), bias_vcp=0, d4p=(0, 0), vb3=(0, 0)):
    """Stand-in currents: (code 0, code 3) for the core, (off, on) for buf_en and fast,
    (diode group, trim group) for a vb3 switch."""
    return {"core_vbp0": core_vbp[0], "core_vbp3": core_vbp[1],
            "bias_vbp_off": bias_vbp[0], "bias_vbp_on": bias_vbp[1],
            "core_vcp0": core_vcp[0], "core_vcp3": core_vcp[1], "bias_vcp": bias_vcp,
            "d4p_off": d4p[0], "d4p_on": d4p[1], "vb3_diode": vb3[0], "vb3_trim": vb3[1]}


def worst(values):
    return max(values, key=abs)


# ---------------------------------------------------------------- known answers

# Each case puts the worst of every figure in another state, in both orders.
CASES_NA = {
    "worst_code3_buffer_off": leaks((2.0, 5.0), (1.0, 0.5), (1.5, -3.0), 0.4, (0.7, -1.2), (0.6, 0.2)),
    "worst_code0_buffer_on":  leaks((5.0, 2.0), (0.5, 1.0), (-3.0, 1.5), 0.4, (-1.2, 0.7), (0.3, 0.5)),
    "out_of_vbp":             leaks((1.0, -4.0), (0.5, 0.2), (0.0, 0.0), -0.6, (0.3, 0.3)),
}


@pytest.mark.parametrize("case", CASES_NA.values(), ids=CASES_NA.keys())
def test_leak_figures(tmp_path, case):
    run = simulate(tmp_path, case)
    run.assert_clean()
    core_vbp = (case["core_vbp0"], case["core_vbp3"])
    bias_vbp = (case["bias_vbp_off"], case["bias_vbp_on"])
    core_vcp = (case["core_vcp0"], case["core_vcp3"])
    expected = {
        "vbp_na": worst([core + bias for core in core_vbp for bias in bias_vbp]),
        "core_vbp_na": worst(core_vbp),
        "bias_vbp_na": worst(bias_vbp),
        "vcp_na": worst([core + case["bias_vcp"] for core in core_vcp]),
        "core_vcp_na": worst(core_vcp),
        "d4p_na": worst([case["d4p_off"], case["d4p_on"]]),
        "vb3_na": worst([diodes * case["vb3_diode"] - trims * case["vb3_trim"]
                         for diodes, trims in VB3_OFF.values()]),
    }
    for name, value in expected.items():
        assert run.value(name) == pytest.approx(value, abs=TOLERANCE_NA), name


def test_no_leak_reads_zero(tmp_path):
    run = simulate(tmp_path, leaks())
    run.assert_clean()
    for name in FIGURES:
        assert abs(run.value(name)) < TOLERANCE_NA, name


def test_live_bias_level(tmp_path):
    run = simulate(tmp_path, leaks())
    run.assert_clean()
    assert run.value("vbp_v") == pytest.approx(VDD - 0.5 - (2 * 100e-9 / (100e-6 * 9 / 20)) ** 0.5, abs=1e-3)


# ---------------------------------------------------------------- bias not live, missing cells

def test_vbp_near_vdd_fails(tmp_path):
    run = simulate(tmp_path, leaks((2.0, 5.0), (1.0, 0.5)), standin_vto=-0.2)
    for name in FIGURES:
        run.assert_fails_with_error(name)


def test_reference_without_ibias_fails(tmp_path):
    # ibias far above what the diode carries: the stand-in's leak takes it all
    run = simulate(tmp_path, leaks((0.0, 0.0), (98.0, 98.0)))
    for name in FIGURES:
        run.assert_fails_with_error(name)


@pytest.mark.parametrize("missing", sorted(CELLS))
def test_missing_cell_fails(tmp_path, missing):
    cells = {cell: standin for cell, standin in CELLS.items() if cell != missing}
    run = simulate(tmp_path, leaks(), cells=cells)
    for name in FIGURES:
        run.assert_fails_with_error(name)
