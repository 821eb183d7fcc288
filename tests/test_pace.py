# ---------------------------------------------------------------- test_pace.py
# Breakpoint source for register frames

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def times_ns(path):
    return [float(value) for value in re.findall(r"(?m)^\+ ([0-9.]+)n ", path.read_text())]


def test_points_rise_strictly_at_milliseconds(tmp_path):
    out = tmp_path / "pace.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/pace.py"), str(out), "--frames", "5", "2005"], check=True)
    times = times_ns(out)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    late = [time for time in times if 2005000 <= time <= 2005030]
    assert len(late) == 61
    assert late[1] - late[0] == pytest.approx(0.5)


def test_each_frame_edge_is_paced(tmp_path):
    out = tmp_path / "pace.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/pace.py"), str(out), "--frames", "5"], check=True)
    times = times_ns(out)
    starts = [time for time in times if all(abs(time - other) > 0.6 for other in times if other < time)]
    sclk = [5500.0 + 500.0 * half for half in range(16)]
    assert starts == [2000.0, 5000.0] + sclk + [14000.0]


def test_missing_frames_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/pace.py"), str(tmp_path / "x.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
