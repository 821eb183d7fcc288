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


SETTING_EDGES = {1: 4643.7, 2: 2545.3, 3: 1271.2}


def setting_runs(corner="tt", trim=0, code=0):
    return [trim_runs.Run(corner, lp, trim, code, edge, 3.0) for lp, edge in SETTING_EDGES.items()]


def table_from(tmp_path, runs=None, settings=None):
    output = tmp_path / "trim_table.toml"
    output.write_text(trim_runs.table_text(runs or shaped_runs(), settings or setting_runs(), "known shape"))
    return procedure.load_trim_table(output)


def test_table_recovers_the_poles(tmp_path):
    table = table_from(tmp_path)
    assert table.pole_ratio == pytest.approx(STAGE_POLE_HZ / OUTPUT_POLE_HZ, rel=1e-3)
    assert table.edge_hz[-4] == pytest.approx(shape(-4)[0], abs=0.06)
    assert table.factor(3) == pytest.approx(shape(3)[0] / shape(0)[0], rel=1e-5)
    # Both poles 10 % higher, as a low MIM corner gives, move the edge 10 %
    scaled = procedure.shape_ratio(1.1 * OUTPUT_POLE_HZ, STAGE_POLE_HZ / OUTPUT_POLE_HZ)
    assert table.edge(scaled) == pytest.approx(1.1 * shape(0)[0], rel=2e-3)


def test_table_needs_every_code():
    with pytest.raises(trim_runs.RunError, match="each trim code"):
        trim_runs.table_text(shaped_runs()[:-1], setting_runs(), "short")
    runs = shaped_runs()
    runs[2] = trim_runs.Run("tt", 1, runs[2].trim, 0, runs[2].edge_hz, runs[2].drop_db)
    with pytest.raises(trim_runs.RunError, match="lp 0"):
        trim_runs.table_text(runs, setting_runs(), "mixed setting")


def test_table_holds_the_lower_settings(tmp_path):
    table = table_from(tmp_path)
    assert table.lp_edge_hz == SETTING_EDGES
    assert [table.setting_ratio(lp) for lp in (1, 2, 3)] == pytest.approx([0.92874, 1.01812, 1.01696])
    assert "lp_edge_hz = [  4643.7,   2545.3,   1271.2]" in (tmp_path / "trim_table.toml").read_text()


@pytest.mark.parametrize("settings, words", [
    (setting_runs()[:2], "each lower setting"),
    (setting_runs() + setting_runs()[:1], "each lower setting"),
    (setting_runs(trim=-1), "trim 0"),
    (setting_runs(code=3), "gain code 0"),
    (setting_runs(corner="ss_cold"), "corner of the trim runs"),
])
def test_table_needs_each_lower_setting_once(settings, words):
    with pytest.raises(trim_runs.RunError, match=words):
        trim_runs.table_text(shaped_runs(), settings, "broken")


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


def test_only_unknown_crossing_fails(tmp_path):
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[corner]]\nname = "ss_cold_1v62_rlcl"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n')
    assert trim_runs.main(["crossings", str(crossings), str(tmp_path / "out"), "--only", "nokit_room"]) == 1


# ---------------------------------------------------------------- codes from the trim reading

def reading(scale):
    """A trim reading of the two-pole shape with both poles scaled, and its edge."""
    pole, pole_ratio = scale * OUTPUT_POLE_HZ, STAGE_POLE_HZ / OUTPUT_POLE_HZ
    edge = procedure.shape_edge(pole, pole_ratio)
    ratio = procedure.shape_ratio(pole, pole_ratio)
    return trim_runs.Run("trim_ff_rlcl", 0, 0, 0, edge, -20 * math.log10(ratio)), edge


# The shape's edge at trim 0 is 11.26 kHz, so at s = 1 the lp 0 code brings
# it down to 10 kHz while the lower settings keep code 0. At s = 1.25 the
# lp 0 code is -3, but the output pole alone wants 8/1.25 = 6.4 units, so -2.
@pytest.mark.parametrize("scale, code, low_code", [
    (1.0, -1, 0), (1.25, -3, -2), (0.8, 2, 2), (1 / 0.9, -2, -1), (0.9, 0, 1)])
def test_reading_gives_both_codes(tmp_path, scale, code, low_code):
    table = table_from(tmp_path)
    run, edge = reading(scale)
    untrimmed, found, low = trim_runs.trim_codes(run, table)
    assert untrimmed == pytest.approx(edge, rel=1e-4)
    assert (found, low) == (code, low_code)


# ---------------------------------------------------------------- edge report

CODES     = {"ff_cold_1v98_rlcl": -2, "ss_cold_1v62_rlcl": 2}
LOW_CODES = {"ff_cold_1v98_rlcl": -1, "ss_cold_1v62_rlcl": 1}


def crossing_runs(edges=None):
    """A run at every setting and gain code of both crossings, each at its own code."""
    edges = edges or {}
    runs = []
    for name in CODES:
        for lp in trim_runs.SETTINGS:
            for gain in trim_runs.GAIN_CODES:
                code = CODES[name] if lp == 0 else LOW_CODES[name]
                edge = edges.get((name, lp, gain), 1.02 * procedure.nominal_edge_hz(lp))
                runs.append(trim_runs.Run(name, lp, code, gain, edge, 3.0))
    return runs


def test_report_known_edges():
    lines, outside = trim_runs.edge_report(crossing_runs(), CODES, LOW_CODES)
    assert outside == 0
    assert "| ff_cold_1v98_rlcl | 5000 | -1 | 3 | 5100 | 1.020 | yes |" in lines
    assert "| ss_cold_1v62_rlcl | 10000 | +2 | 0 | 10200 | 1.020 | yes |" in lines
    assert "lp 3: edge 1275 to 1275 Hz, 1.020 to 1.020 of 1250 Hz, 0 of 4 outside 1000 to 1562.5 Hz" in lines


@pytest.mark.parametrize("reverse", [False, True])
def test_report_counts_each_setting_against_its_own_window(reverse):
    # 3588 Hz is 0.72 of 5 kHz but inside the 10 kHz setting's window
    # ends; 1563 Hz lies just above the 1.25 kHz setting's.
    edges = {("ff_cold_1v98_rlcl", 1, 0): 3588.0, ("ss_cold_1v62_rlcl", 3, 3): 1563.0,
             ("ss_cold_1v62_rlcl", 2, 0): 2000.0, ("ff_cold_1v98_rlcl", 0, 3): 12500.0}
    runs = crossing_runs(edges)
    lines, outside = trim_runs.edge_report(runs[::-1] if reverse else runs, CODES, LOW_CODES)
    assert outside == 2
    assert "| ff_cold_1v98_rlcl | 5000 | -1 | 0 | 3588 | 0.718 | no |" in lines
    assert "| ss_cold_1v62_rlcl | 1250 | +1 | 3 | 1563 | 1.250 | no |" in lines
    assert "| ss_cold_1v62_rlcl | 2500 | +1 | 0 | 2000 | 0.800 | yes |" in lines
    assert "lp 0: edge 10200 to 12500 Hz, 1.020 to 1.250 of 10000 Hz, 0 of 4 outside 8000 to 12500 Hz" in lines
    assert "lp 1: edge 3588 to 5100 Hz, 0.718 to 1.020 of 5000 Hz, 1 of 4 outside 4000 to 6250 Hz" in lines
    assert lines == trim_runs.edge_report(runs[::-1] if not reverse else runs, CODES, LOW_CODES)[0]


def swap(runs, index, **changes):
    runs = list(runs)
    old = runs[index]
    runs[index] = trim_runs.Run(changes.get("corner", old.corner), changes.get("lp", old.lp),
                                changes.get("trim", old.trim), changes.get("code", old.code),
                                old.edge_hz, old.drop_db)
    return runs


@pytest.mark.parametrize("runs, words", [
    (crossing_runs()[:-1], "no run of ss_cold_1v62_rlcl at lp 3, gain code 3"),
    (crossing_runs() + crossing_runs()[:1], "read twice"),
    (swap(crossing_runs(), 2, trim=-2), "lp 1, gain code 0 ran at trim code -2, its code is -1"),
    (swap(crossing_runs(), 0, trim=-1), "lp 0, gain code 0 ran at trim code -1, its code is -2"),
    (swap(crossing_runs(), 3, code=1), "not one of the crossings' runs"),
    (swap(crossing_runs(), 3, corner="nokit_room"), "not one of the crossings' runs"),
])
def test_report_refuses_a_wrong_set_of_runs(runs, words):
    with pytest.raises(trim_runs.RunError, match=words):
        trim_runs.edge_report(runs, CODES, LOW_CODES)
