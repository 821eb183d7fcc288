# ============================================================================
# deckrun.py
# Running a copied bench deck in ngspice and reading the figures it prints
# ============================================================================

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TIMEOUT_S = 60


@dataclass
class Run:
    figures: dict
    errors: list
    returncode: int
    log: str
    folder: Path

    def value(self, name):
        values = self.figures.get(name)
        assert values, f"{name} not printed\n{self.log}"
        assert len(values) == 1, f"{name} printed {len(values)} times"
        return float(values[0])

    def number(self, name):
        """The printed value if it reads as one finite number, else None."""
        values = self.figures.get(name, [])
        if len(values) != 1:
            return None
        try:
            number = float(values[0])
        except ValueError:
            return None
        return number if math.isfinite(number) else None

    def assert_clean(self):
        assert self.returncode == 0 and not self.errors, self.log

    def assert_fails(self, name):
        """The run reports an error or gives no value for the figure."""
        assert self.returncode != 0 or self.errors or self.number(name) is None, self.log

    def assert_fails_with_error(self, name):
        """The run reports an error and gives no value for the figure."""
        assert self.returncode != 0 or self.errors, self.log
        assert self.number(name) is None, self.log

    def live_checks(self):
        """The op_live values that benches/op_check.inc printed, in order."""
        values = self.figures.get("op_live", [])
        assert all(value in ("0", "1") for value in values), self.log
        return [int(value) for value in values]

    def assert_live(self, checks):
        assert self.live_checks() == [1] * checks, self.log
        assert "op_check: not live" not in self.log, self.log

    def assert_not_live(self, message="op_check: not live", clean=True):
        """A check found the operating point dead, said why, and the run went on.

        clean asks that nothing else failed, for a state whose figures can
        still be measured.
        """
        if clean:
            assert self.returncode == 0 and not self.errors, self.log
        assert 0 in self.live_checks(), self.log
        assert any(line.startswith("op_check: not live") for line in self.log.splitlines()), self.log
        assert message in self.log, self.log


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def run_deck(benches, title, deck, vdd, temp=27, params=None, overrides=None):
    """Write run.sp in benches around deck and run it in ngspice.

    params go ahead of the deck, overrides after it, where a later .param wins.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    lines = [title, f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [f".temp {temp}", f'.include "{deck}"']
    lines += [f".param {name}={value}" for name, value in (overrides or {}).items()]
    lines += [".end"]
    (benches / "run.sp").write_text("\n".join(lines) + "\n")
    (benches / ".spiceinit").write_text(SPICEINIT)

    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=benches, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {TIMEOUT_S} s on {deck}")
    log = result.stdout + "\n" + result.stderr
    errors = [line for line in log.splitlines() if ERROR.match(line)]
    return Run(read_figures(result.stdout), errors, result.returncode, log, benches)
