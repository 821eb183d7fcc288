# ============================================================================
# test_trim_runs.py
# Known-answer tests of the trim table and crossing readers
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import trim_runs  # noqa: E402
from tester import procedure  # noqa: E402

OUTPUT_POLE_HZ = 15000.0
STAGE_POLE_HZ  = 21000.0


def log_text(lp=0, trim=0, code=0, edge=10278.0, drop=2.85, live=1, extra=""):
    return (f"op_check: op1, vdd - vbp 0.93 V\nop_live = {live}\n"
            f"setting_lp = {lp}\nsetting_trim = {trim}\nsetting_code = {code}\n"
            f"gref_db             =  -3.351131e-03\nflp_hz              =  {edge:e}\n"
            f"gain_err_db = -3.35e-03\nlp_ratio = 1.0278\nnominal_drop_db = {drop}\n{extra}")


def write_run(folder, name, text):
    path = folder / "spec" / trim_runs.BENCH / name / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def shape(trim):
    """Edge and 10 kHz ratio of two poles, the output pole scaled by K/8."""
    output = OUTPUT_POLE_HZ * (procedure.TRIM_UNITS_RESET + trim) / procedure.TRIM_UNITS_RESET
    ratio = STAGE_POLE_HZ / output
    edge = procedure.shape_edge(output, ratio, procedure.EDGE_LOW_HZ)
    gain = procedure.shape_ratio(output, ratio, procedure.EDGE_LOW_HZ, procedure.EDGE_HIGH_HZ)
    return edge, -20 * math.log10(gain)


# ---------------------------------------------------------------- run logs

def test_run_reads_its_figures(tmp_path):
    path = write_run(tmp_path, "tt_code_3_lp_2_trim_-1", log_text(lp=2, trim=-1, code=3, edge=2545.3, drop=2.93))
    run = trim_runs.read_run(path, "tt")
    assert (run.lp, run.trim, run.code) == (2, -1, 3)
    assert run.edge_hz == pytest.approx(2545.3)
    assert run.ratio == pytest.approx(10 ** (-2.93 / 20))


@pytest.mark.parametrize("text, words", [
    (log_text().replace("flp_hz", "fhp_hz"), "no flp_hz"),
    (log_text().replace("nominal_drop_db = 2.85", "nominal_drop_db = nan"), "drop"),
    (log_text(live=0), "not live"),
    (log_text(extra="error: the register reads lp 1\n"), "error"),
    (log_text(edge=-5.0), "edge"),
    (log_text().replace("setting_trim = 0", "setting_trim = 0.5"), "whole"),
    (log_text().replace("setting_code = 0", "setting_code = zero"), "zero"),
])
def test_garbled_run_fails(tmp_path, text, words):
    path = write_run(tmp_path, "tt_code_0", text)
    with pytest.raises(trim_runs.RunError, match=words):
        trim_runs.read_run(path, "tt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(trim_runs.RunError, match="no run log"):
        trim_runs.read_run(tmp_path / "run.log", "tt")
    with pytest.raises(trim_runs.RunError, match="no lp_trim run"):
        trim_runs.read_runs(tmp_path, ["tt"])


@pytest.mark.parametrize("corners", [["ss_cold", "ss_cold_1v62"], ["ss_cold_1v62", "ss_cold"]])
def test_folder_takes_the_longest_corner(tmp_path, corners):
    write_run(tmp_path, "ss_cold_1v62_code_0_lp_0", log_text(edge=9000.0))
    write_run(tmp_path, "ss_cold_code_0_lp_0", log_text(edge=11000.0))
    runs = {run.corner: run.edge_hz for run in trim_runs.read_runs(tmp_path, corners)}
    assert runs == {"ss_cold_1v62": 9000.0, "ss_cold": 11000.0}


def test_unknown_folder_fails(tmp_path):
    write_run(tmp_path, "ff_hot_code_0", log_text())
    with pytest.raises(trim_runs.RunError, match="matches none"):
        trim_runs.read_runs(tmp_path, ["tt", "ss_cold"])


# ---------------------------------------------------------------- trim table

def shaped_runs():
    runs = []
    for trim in procedure.TRIM_CODES:
        edge, drop = shape(trim)
        runs.append(trim_runs.Run("tt", 0, trim, 0, edge, drop))
    return runs


def test_table_recovers_the_poles(tmp_path):
    output = tmp_path / "trim_table.toml"
    output.write_text(trim_runs.table_text(shaped_runs(), "known two-pole shape"))
    table = procedure.load_trim_table(output)
    assert table.pole_ratio == pytest.approx(STAGE_POLE_HZ / OUTPUT_POLE_HZ, rel=1e-3)
    assert table.edge_hz[-4] == pytest.approx(shape(-4)[0], abs=0.06)
    assert table.factor(3) == pytest.approx(shape(3)[0] / shape(0)[0], rel=1e-5)
    # Both poles 10 % higher, as a low MIM corner gives, move the edge 10 %
    scaled = procedure.shape_ratio(1.1 * OUTPUT_POLE_HZ, STAGE_POLE_HZ / OUTPUT_POLE_HZ)
    assert table.edge(scaled) == pytest.approx(1.1 * shape(0)[0], rel=2e-3)


def test_table_needs_every_code():
    with pytest.raises(trim_runs.RunError, match="each trim code"):
        trim_runs.table_text(shaped_runs()[:-1], "short")
    runs = shaped_runs()
    runs[2] = trim_runs.Run("tt", 1, runs[2].trim, 0, runs[2].edge_hz, runs[2].drop_db)
    with pytest.raises(trim_runs.RunError, match="lp 0"):
        trim_runs.table_text(runs, "mixed setting")


# ---------------------------------------------------------------- crossings

def test_trim_corners_group_process_and_passives():
    crossings = [{"name": "ss_cold_1v62_rlcl", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
                 {"name": "ss_hot_1v62_rlcl", "process": "ss", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
                 {"name": "ff_hot_1v98_rhch", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
                 {"name": "sf_room_1v8", "process": "sf", "vdd": 1.8, "temp": 27}]
    groups = trim_runs.trim_corners(crossings)
    assert {name: entry["crossings"] for name, entry in groups.items()} == {
        "trim_ss_rlcl": ["ss_cold_1v62_rlcl", "ss_hot_1v62_rlcl"],
        "trim_ff_rhch": ["ff_hot_1v98_rhch"],
        "trim_sf_rtct": ["sf_room_1v8"]}
    text = trim_runs.trim_config("review/crossings.toml", groups)
    assert text.count("vdd     = 1.8") == 3 and text.count("temp    = 27") == 3
    assert 'res     = "low"' in text and "typical" not in text
