# ============================================================================
# test_flow_report.py
# Known-answer tests of the flow's slack and violation figures
# ============================================================================

import re
import shutil
from pathlib import Path

import pytest

from eurygain import flow_report

CASES = Path(__file__).resolve().parent / "cases" / "flow"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

CLEAN = {
    "slow":     "timing_slow_tight.rpt",
    "fast":     "timing_fast_loose.rpt",
    "routes":   "routes_none.rpt",
    "drc":      "drc_none.rpt",
    "antennas": "antenna_none.log",
}


# ---------------------------------------------------------------- helpers

def destinations(run):
    return {
        "slow":     flow_report.timing_report(run, "slow"),
        "fast":     flow_report.timing_report(run, "fast"),
        "routes":   flow_report.routes_report(run),
        "drc":      flow_report.drc_report(run),
        "antennas": flow_report.antenna_report(run),
    }


def make_run(tmp_path, **chosen):
    """A run folder holding the named case files in the places the flow writes them."""
    run = tmp_path / "run"
    cases = {**CLEAN, **chosen}
    for key, target in destinations(run).items():
        if cases[key] is None:
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / cases[key], target)
    return run


def measure(capsys, run):
    code = flow_report.main(["--read-only", str(run)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    found = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        assert match, line
        found[match.group(1)] = match.group(2)
    assert list(found) == ["setup_slack_ns", "hold_slack_ns", "violations"]
    return found


def fails(capsys, run, message, read_only=True):
    """Exit status 1, the message on stderr and no figure on stdout."""
    code = flow_report.main((["--read-only"] if read_only else []) + [str(run)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert message in captured.err, captured.err


# ---------------------------------------------------------------- known answers

def test_clean_run(tmp_path, capsys):
    found = measure(capsys, make_run(tmp_path))
    assert float(found["setup_slack_ns"]) == pytest.approx(12.5)
    assert float(found["hold_slack_ns"]) == pytest.approx(0.15)
    assert found["violations"] == "0"


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ("timing_slow_tight.rpt", "timing_fast_loose.rpt", 12.5, 0.15),
    ("timing_slow_loose.rpt", "timing_fast_tight.rpt", 8.25, 0.30),
    ("timing_slow_tight.rpt", "timing_fast_tight.rpt", 8.25, 0.15),
])
def test_worst_of_both_corners(tmp_path, capsys, slow, fast, setup, hold):
    found = measure(capsys, make_run(tmp_path, slow=slow, fast=fast))
    assert float(found["setup_slack_ns"]) == pytest.approx(setup)
    assert float(found["hold_slack_ns"]) == pytest.approx(hold)


def test_negative_hold_is_kept(tmp_path, capsys):
    found = measure(capsys, make_run(tmp_path, fast="timing_fast_hold_miss.rpt"))
    assert float(found["hold_slack_ns"]) == pytest.approx(-0.042)
    assert float(found["setup_slack_ns"]) == pytest.approx(12.5)


def test_violations_add(tmp_path, capsys):
    run = make_run(tmp_path, drc="drc_three.rpt", antennas="antenna_two.log", routes="routes_one.rpt")
    assert measure(capsys, run)["violations"] == "6"


def test_drc_and_antenna_counts():
    assert flow_report.count_drc((CASES / "drc_three.rpt").read_text(), "drc") == 3
    assert flow_report.count_drc("", "drc") == 0
    assert flow_report.count_antenna_nets((CASES / "antenna_two.log").read_text(), "antennas") == 2


# ---------------------------------------------------------------- missing and garbled reports

@pytest.mark.parametrize("missing", list(CLEAN))
def test_missing_report_fails(tmp_path, capsys, missing):
    fails(capsys, make_run(tmp_path, **{missing: None}), "missing")


@pytest.mark.parametrize("key, case, message", [
    ("fast",     "timing_fast_garbled.rpt", "line 3: cannot parse"),
    ("fast",     "timing_fast_no_path.rpt", "line 2: cannot parse"),
    ("fast",     "timing_fast_short.rpt",   "2 lines, expected 3"),
    ("slow",     "timing_fast_loose.rpt",   "names corner fast, expected slow"),
    ("routes",   "routes_garbled.rpt",      "line 1: cannot parse"),
    ("drc",      "drc_garbled.rpt",         "line 3: cannot parse"),
    ("drc",      "drc_cut_short.rpt",       "cut short"),
    ("antennas", "antenna_garbled.log",     "line 14: cannot parse"),
    ("antennas", "antenna_unmarked.log",    "shows no violated ratio"),
])
def test_garbled_report_fails(tmp_path, capsys, key, case, message):
    fails(capsys, make_run(tmp_path, **{key: case}), message)


def test_run_without_final_database_fails(tmp_path, capsys):
    run = tmp_path / "empty"
    run.mkdir()
    fails(capsys, run, "missing final database", read_only=False)


def test_missing_run_folder_fails(tmp_path, capsys):
    fails(capsys, tmp_path / "absent", "no run folder")
