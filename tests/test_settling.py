# ============================================================================
# test_settling.py
# Known-answer tests of the peak and settling-time measurement
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eurygain import settling

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
STEP = 1e-3
TAU = 2e-3


# ---------------------------------------------------------------- helpers

def write(path, time, vectors):
    lines = [" " + "".join(f"{value: .8e}  {column[row]: .8e} " for column in vectors
                           for value in [time[row]]) for row in range(time.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


def decay(time, height, tau=TAU, start=STEP, before=0.0):
    """before until start, then height decaying with tau."""
    return np.where(time < start, before, height * np.exp(-(time - start) / tau))


def grid(stop=30e-3, step=10e-6):
    return np.arange(int(round(stop / step)) + 1) * step


def measure(capsys, path, *options, after="1m"):
    code = settling.main([str(path), "--after", after, *options])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    found = {}
    for line in captured.out.splitlines()[1:]:
        match = FIGURE.match(line)
        assert match, line
        found[match.group(1)] = float(match.group(2))
    return found, captured.out


def fails(capsys, path, *options, after="1m", message=""):
    """Exit status 1, the message on stderr and no figure on stdout."""
    code = settling.main([str(path), f"--after={after}", *options])
    captured = capsys.readouterr()
    assert code == 1
    assert not any(FIGURE.match(line) for line in captured.out.splitlines()), captured.out
    assert message in captured.err, captured.err


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("height", [0.035, -0.035])
def test_decay_from_step(tmp_path, capsys, height):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, height)])
    found, _ = measure(capsys, path, "--peak", "peak_mv=1", "--settle", "settle_ms=1,10m")
    assert found["peak_mv"] == pytest.approx(35.0, rel=1e-6)
    assert found["settle_ms"] == pytest.approx(1e3 * TAU * math.log(3.5), abs=2e-3)


def test_band_scales_time(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.08)])
    found, _ = measure(capsys, path, "--settle", "wide_ms=1,20m", "--settle", "narrow_ms=1,5m")
    assert found["wide_ms"] == pytest.approx(1e3 * TAU * math.log(4), abs=2e-3)
    assert found["narrow_ms"] == pytest.approx(1e3 * TAU * math.log(16), abs=2e-3)


def test_time_counts_from_step(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.04, start=4e-3)])
    found, _ = measure(capsys, path, "--settle", "settle_ms=1,10m", after="4m")
    assert found["settle_ms"] == pytest.approx(1e3 * TAU * math.log(4), abs=2e-3)
    found, _ = measure(capsys, path, "--settle", "settle_ms=1,10m", after="2m")
    assert found["settle_ms"] == pytest.approx(2.0 + 1e3 * TAU * math.log(4), abs=2e-3)


def test_disturbance_before_step_ignored(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.02, before=0.5)])
    found, _ = measure(capsys, path, "--peak", "peak_mv=1", "--settle", "settle_ms=1,10m")
    assert found["peak_mv"] == pytest.approx(20.0, rel=1e-6)
    assert found["settle_ms"] == pytest.approx(1e3 * TAU * math.log(2), abs=2e-3)


def test_last_excursion_counts(tmp_path, capsys):
    # Inside the band from 3.77 ms, then a second tail from 10 ms on top of the first
    time = grid()
    values = decay(time, 0.04) + decay(time, 0.04, start=10e-3)
    path = write(tmp_path / "twice.dat", time, [values])
    found, _ = measure(capsys, path, "--peak", "peak_mv=1", "--settle", "settle_ms=1,10m")
    height = 0.04 * (1 + math.exp(-9e-3 / TAU))
    assert found["peak_mv"] == pytest.approx(1e3 * height, rel=1e-6)
    assert found["settle_ms"] == pytest.approx(9.0 + 1e3 * TAU * math.log(height / 0.01), abs=2e-3)


def test_swing_through_zero(tmp_path, capsys):
    # Last outside sample above the band, next one below minus the band edge
    time = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3])
    values = np.array([0.0, 0.05, 0.03, -0.005, 0.0])
    path = write(tmp_path / "swing.dat", time, [values])
    found, _ = measure(capsys, path, "--settle", "settle_ms=1,10m")
    assert found["settle_ms"] == pytest.approx(1.0 + (0.03 - 0.01) / 0.035, abs=1e-4)
    path = write(tmp_path / "swing_negative.dat", time, [-values])
    found, _ = measure(capsys, path, "--settle", "settle_ms=1,10m")
    assert found["settle_ms"] == pytest.approx(1.0 + (0.03 - 0.01) / 0.035, abs=1e-4)


def test_never_outside(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "quiet.dat", time, [decay(time, 0.005)])
    found, _ = measure(capsys, path, "--peak", "peak_mv=1", "--settle", "settle_ms=1,10m")
    assert found["settle_ms"] == 0.0
    assert found["peak_mv"] == pytest.approx(5.0, rel=1e-6)


def test_columns_chosen(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "two.dat", time, [decay(time, 0.02), decay(time, 0.08)])
    found, _ = measure(capsys, path, "--peak", "first_mv=1", "--peak", "second_mv=2",
                       "--settle", "second_ms=2,10m")
    assert found == pytest.approx({"first_mv": 20.0, "second_mv": 80.0,
                                   "second_ms": 1e3 * TAU * math.log(8)}, abs=2e-3)


# ---------------------------------------------------------------- failures

def test_not_settled_at_end(tmp_path, capsys):
    time = grid(stop=5e-3)
    path = write(tmp_path / "slow.dat", time, [decay(time, 0.1, tau=20e-3)])
    fails(capsys, path, "--settle", "settle_ms=1,10m", message="end of the record")


def test_one_failure_keeps_others(tmp_path, capsys):
    time = grid(stop=5e-3)
    path = write(tmp_path / "two.dat", time, [decay(time, 0.1, tau=20e-3), decay(time, 0.02, tau=0.5e-3)])
    code = settling.main([str(path), "--after", "1m", "--settle", "slow_ms=1,10m",
                          "--settle", "fast_ms=2,10m", "--peak", "slow_mv=1"])
    captured = capsys.readouterr()
    assert code == 1
    assert "slow_ms: still" in captured.err
    figures = dict(FIGURE.match(line).groups() for line in captured.out.splitlines()[1:])
    assert figures.keys() == {"fast_ms", "slow_mv"}
    assert float(figures["fast_ms"]) == pytest.approx(0.5 * math.log(2), abs=2e-3)
    assert float(figures["slow_mv"]) == pytest.approx(100.0, rel=1e-6)


def test_step_outside_record(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.035)])
    fails(capsys, path, "--peak", "peak_mv=1", after="40m", message="outside the record")
    fails(capsys, path, "--peak", "peak_mv=1", after="-1m", message="outside the record")


def test_missing_file(tmp_path, capsys):
    fails(capsys, tmp_path / "absent.dat", "--peak", "peak_mv=1", message="no such file")


def test_garbled_line(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.035)])
    lines = path.read_text().splitlines()
    lines.insert(20, "Warning: timestep too small")
    path.write_text("\n".join(lines))
    fails(capsys, path, "--peak", "peak_mv=1", message="line 21 is not numeric")


def test_time_only(tmp_path, capsys):
    path = tmp_path / "time.dat"
    path.write_text("".join(f" {time: .8e}\n" for time in grid()))
    fails(capsys, path, "--peak", "peak_mv=1", message="need at least 2")


def test_unknown_column(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.035)])
    fails(capsys, path, "--settle", "settle_ms=2,10m", message="vectors 1 to 1")


@pytest.mark.parametrize("option, value", [
    ("--peak", "peak_ms=1"),
    ("--peak", "peak_mv"),
    ("--settle", "settle_mv=1,10m"),
    ("--settle", "settle_ms=1"),
    ("--settle", "settle_ms=1,0"),
    ("--settle", "settle_ms=1,-10m"),
    ("--settle", "settle_ms=1,ten"),
    ("--settle", "Settle_ms=1,10m"),
])
def test_bad_requests(tmp_path, capsys, option, value):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.035)])
    with pytest.raises(SystemExit) as stop:
        settling.main([str(path), "--after", "1m", option, value])
    assert stop.value.code != 0
    assert f"argument {option}" in capsys.readouterr().err


def test_nothing_asked(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.035)])
    with pytest.raises(SystemExit) as stop:
        settling.main([str(path), "--after", "1m"])
    assert stop.value.code != 0
    with pytest.raises(SystemExit):
        settling.main([str(path), "--after", "1m", "--peak", "a_mv=1", "--peak", "a_mv=1"])


def test_module_entry(tmp_path):
    time = grid()
    path = write(tmp_path / "step.dat", time, [decay(time, 0.035)])
    command = [sys.executable, "-m", "eurygain.settling", str(path), "--after", "1m",
               "--peak", "step_peak_mv=1", "--settle", "settle_ms=1,10m"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "step_peak_mv = 35.0000" in done.stdout.splitlines()
