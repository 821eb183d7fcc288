# ---------------------------------------------------------------- test_bench_measures.py
# Known-answer tests of the figures computed inside bench decks

import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
IDEAL_ELEMENTS = set("bcegirv")
TIMEOUT_S = 60

DB_PER_CODE = 6.0206
PM_MIN_DEG = 50.0
AC_START_HZ = 0.5
AC_STOP_HZ = 2e6


# ---------------------------------------------------------------- running a deck

@dataclass
class Run:
    figures: dict
    errors: list
    returncode: int
    log: str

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


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def simulate(tmp_path, deck, cell, standin, params=None, overrides=None, edit=None):
    """Run a copy of a bench deck on a stand-in cell with .param vdd=1.8 and .temp 27.

    params go ahead of the deck, overrides after it, where a later .param wins.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    for source in (BENCHES / deck, BENCHES / "board.spice"):
        assert source.is_file(), f"{source} is missing"

    benches = tmp_path / "benches"
    cells = tmp_path / "cells"
    benches.mkdir()
    cells.mkdir()
    shutil.copy(BENCHES / deck, benches / deck)
    shutil.copy(BENCHES / "board.spice", benches / "board.spice")
    if "../build/pace/" in (BENCHES / deck).read_text():
        frames = {"tbuf.sp": ["5"], "tran18.sp": ["5", "2005"]}[deck]
        pace = tmp_path / "build" / "pace" / f"{Path(deck).stem}.spice"
        pace.parent.mkdir(parents=True)
        subprocess.run([sys.executable, str(ROOT / "scripts" / "pace.py"), str(pace), "--frames", *frames], check=True)
    if standin is not None:
        text = (CASES / standin).read_text()
        if edit is not None:
            text = edit(text)
        (cells / cell).write_text(text)

    lines = ["bench on an ideal stand-in", ".param vdd=1.8"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [".temp 27", f'.include "{deck}"']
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
    return Run(read_figures(result.stdout), errors, result.returncode, log)


def rename_node(text, old, new):
    pattern = re.compile(rf"(?<=\s){old}(?=\s)")
    assert pattern.search(text), f"no node {old}"
    return pattern.sub(new, text)


# ---------------------------------------------------------------- analytic responses

def highpass(f, corner):
    return (1j * f / corner) / (1 + 1j * f / corner)


def lowpass(f, corner):
    return 1 / (1 + 1j * f / corner)


def resonant(f, center, quality):
    s = 1j * f / center
    return 1 / (1 + s / quality + s * s)


def db(value):
    return 20 * np.log10(np.abs(value))


def edge(response, low, high):
    """Frequency in (low, high) where the response is 3.0103 dB under its 1 kHz value."""
    target = db(response(1e3)) - 10 * math.log10(2)
    return math.exp(brentq(lambda x: db(response(math.exp(x))) - target,
                           math.log(low), math.log(high), xtol=1e-12))


def peaking(response):
    f = np.logspace(math.log10(AC_START_HZ), math.log10(AC_STOP_HZ), 400001)
    return float(np.max(db(response(f))) - db(response(1e3)))


def phase_margin(gain, pole1, pole2):
    def magnitude_db(x):
        f = math.exp(x)
        return db(gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)))

    unity = math.exp(brentq(magnitude_db, math.log(pole1), math.log(1e10), xtol=1e-12))
    return 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


# ---------------------------------------------------------------- decks

@pytest.mark.parametrize("deck", ["board.spice", "ac.sp", "yield.sp", "tbuf_stb.sp",
                                  "tbuf.sp", "idd.sp"])
def test_deck_needs_no_kit_model(deck):
    path = BENCHES / deck
    assert path.is_file(), f"{path} is missing"
    control = False
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in (".control", ".endc"):
            control = word == ".control"
        if control or word in ("", ".endc") or word.startswith(("*", "+")):
            continue
        assert word not in (".lib", ".model"), line
        if word == ".include":
            assert line.split()[1].strip('"') in ("board.spice", "../cells/eurygain.spice",
                                                  "../cells/tbuf.spice", f"../build/pace/{Path(deck).stem}.spice"), line
        elif not word.startswith("."):
            first = word[0]
            if first == "x":
                assert line.split()[-1] in ("eurygain", "tbuf") and word == "xdut", line
            else:
                assert first in IDEAL_ELEMENTS, line


def test_missing_deck_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, "absent.sp", "eurygain.spice", "standin_eurygain_band.spice")


# ---------------------------------------------------------------- ac.sp, gain error

def band_params(gain_k=1.0, f_high=1.0, f_low=100e3):
    return {"gain_k": gain_k, "f_high": f_high, "f_low": f_low}


@pytest.mark.parametrize("code, gain_k", [(0, 1.06), (1, 0.93), (2, 1.06), (3, 0.93)])
def test_ac_gain_error(tmp_path, code, gain_k):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_band.spice",
                   band_params(gain_k), {"code": code})
    run.assert_clean()
    response = 2 ** code * gain_k * highpass(1e3, 1.0) * lowpass(1e3, 100e3)
    expected = db(response) - DB_PER_CODE * code
    assert expected == pytest.approx(20 * math.log10(gain_k), abs=1e-3)
    assert run.value("gain_err_db") == pytest.approx(expected, abs=1e-4)


# ---------------------------------------------------------------- ac.sp, band edges

@pytest.mark.parametrize("f_high, f_low", [(10.0, 10e3), (20.0, 8e3), (4.0, 12.5e3)])
def test_ac_band_edges(tmp_path, f_high, f_low):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_band.spice",
                   band_params(1.1, f_high, f_low))
    run.assert_clean()

    def response(f):
        return highpass(f, f_high) * lowpass(f, f_low)

    assert run.value("fhp_hz") == pytest.approx(edge(response, AC_START_HZ, 1e3), rel=0.01)
    assert run.value("flp_hz") == pytest.approx(edge(response, 1e3, AC_STOP_HZ), rel=0.01)


def test_ac_no_lowpass_edge_in_sweep(tmp_path):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_band.spice",
                   band_params(1.1, 10.0, 1e9))
    run.assert_fails("flp_hz")


def test_ac_no_highpass_edge_in_sweep(tmp_path):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_band.spice",
                   band_params(1.1, 0.01, 10e3))
    run.assert_fails("fhp_hz")


def test_ac_missing_cell(tmp_path):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", None)
    for name in ("gain_err_db", "fhp_hz", "flp_hz", "peaking_db"):
        run.assert_fails(name)


# ---------------------------------------------------------------- ac.sp, peaking

def peaking_params(q_amp, q_out, f_amp=15e3, f_out=20e3, f_high=1.0):
    return {"f_high": f_high, "f_amp": f_amp, "q_amp": q_amp, "f_out": f_out, "q_out": q_out}


@pytest.mark.parametrize("q_amp, q_out", [(2.0, 0.9), (1.0, 1.5)],
                         ids=["amp_peaks_more", "out_peaks_more"])
def test_ac_peaking_takes_larger_node(tmp_path, q_amp, q_out):
    params = peaking_params(q_amp, q_out)
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_peaking.spice", params)
    run.assert_clean()
    at_amp = peaking(lambda f: highpass(f, 1.0) * resonant(f, params["f_amp"], q_amp))
    at_out = peaking(lambda f: highpass(f, 1.0) * resonant(f, params["f_out"], q_out))
    assert abs(at_amp - at_out) > 1.0
    assert run.value("peaking_db") == pytest.approx(max(at_amp, at_out), abs=0.05)


def test_ac_peaking_without_amp_node(tmp_path):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_peaking.spice",
                   peaking_params(2.0, 0.9), edit=lambda text: rename_node(text, "amp", "peak"))
    run.assert_fails("peaking_db")


# ---------------------------------------------------------------- yield.sp

YIELD_CASES = {
    # name: gain errors (dB) and offsets (mV) at codes 0 to 3, worst error, worst offset, pass
    "worst_at_code0":        ([0.50,  0.10, -0.20,  0.30], [ 20, -40,   10,  60],  0.50,   60, 1),
    "worst_at_code3":        ([0.30, -0.20,  0.10,  0.50], [ 60,  10,  -40,  20],  0.50,   60, 1),
    "negative_worst":        ([0.20, -0.45,  0.30,  0.10], [-70,  30,   50,  10], -0.45,  -70, 1),
    "offset_150mv":          ([0.10, -0.10,  0.20,  0.05], [ 10, 150,  -20,   5],  0.20,  150, 0),
    "offset_minus_150mv":    ([0.10, -0.10,  0.20,  0.05], [ 10,  20, -150,   5],  0.20, -150, 0),
    "all_inside":            ([0.05, -0.05,  0.12, -0.10], [  5,  -5,   10, -12],  0.12,  -12, 1),
    "gain_just_inside":      ([0.59,  0.00,  0.20, -0.30], [  5,   5,    5,   5],  0.59,    5, 1),
    "gain_just_outside":     ([0.20,  0.00,  0.61, -0.30], [  5,   5,    5,   5],  0.61,    5, 0),
    "negative_just_outside": ([0.20, -0.61,  0.30,  0.00], [  5,   5,    5,   5], -0.61,    5, 0),
    "offset_just_inside":    ([0.10,  0.10,  0.10,  0.10], [-99,  50,    0,  20],  0.10,  -99, 1),
    "offset_just_outside":   ([0.10,  0.10,  0.10,  0.10], [ 20,  50,    0, 101],  0.10,  101, 0),
}


def yield_params(errors, offsets, broken_code=-9):
    params = {f"err_db{code}": error for code, error in enumerate(errors)}
    params.update({f"offset_mv{code}": offset for code, offset in enumerate(offsets)})
    params["broken_code"] = broken_code
    return params


@pytest.mark.parametrize("case", YIELD_CASES.values(), ids=YIELD_CASES.keys())
def test_yield(tmp_path, case):
    errors, offsets, worst_error, worst_offset, passed = case
    run = simulate(tmp_path, "yield.sp", "eurygain.spice", "standin_eurygain_yield.spice",
                   yield_params(errors, offsets))
    run.assert_clean()
    for code in range(4):
        assert run.value(f"gain_err_code{code}") == pytest.approx(errors[code], abs=1e-4)
        assert run.value(f"offset_code{code}") == pytest.approx(offsets[code], abs=1e-3)
    assert run.value("gain_err_worst_db") == pytest.approx(worst_error, abs=1e-4)
    assert run.value("offset_worst_mv") == pytest.approx(worst_offset, abs=1e-3)
    assert run.value("pass") == passed


def test_yield_failed_operating_point(tmp_path):
    run = simulate(tmp_path, "yield.sp", "eurygain.spice", "standin_eurygain_yield.spice",
                   yield_params([0.1, 0.2, 0.3, 0.4], [10, 20, 30, 40], broken_code=2))
    run.assert_fails("pass")


def test_yield_missing_cell(tmp_path):
    run = simulate(tmp_path, "yield.sp", "eurygain.spice", None)
    for name in ("gain_err_worst_db", "offset_worst_mv", "pass"):
        run.assert_fails(name)


# ---------------------------------------------------------------- tbuf_stb.sp

def loop_params(gain, pole1, pole2, sign=1):
    return {"loop_gain": gain, "loop_pole1": pole1, "loop_pole2": pole2, "loop_sign": sign}


@pytest.mark.parametrize("pole2", [400e3, 70e3], ids=["pm75", "pm45"])
def test_tbuf_phase_margin(tmp_path, pole2):
    run = simulate(tmp_path, "tbuf_stb.sp", "tbuf.spice", "standin_tbuf_loop.spice",
                   loop_params(1000, 100, pole2))
    run.assert_clean()
    assert run.value("pm_deg") == pytest.approx(phase_margin(1000, 100, pole2), abs=0.3)


@pytest.mark.parametrize("gain, pole1, pole2", [(0.5, 100, 1e6), (1e6, 1e4, 1e9)],
                         ids=["below_unity", "above_unity"])
def test_tbuf_loop_never_at_unity(tmp_path, gain, pole1, pole2):
    run = simulate(tmp_path, "tbuf_stb.sp", "tbuf.spice", "standin_tbuf_loop.spice",
                   loop_params(gain, pole1, pole2))
    run.assert_fails("pm_deg")


@pytest.mark.parametrize("pole2", [1e6, 400e3, 70e3])
def test_tbuf_inverted_loop_does_not_pass(tmp_path, pole2):
    run = simulate(tmp_path, "tbuf_stb.sp", "tbuf.spice", "standin_tbuf_loop.spice",
                   loop_params(1000, 100, pole2, sign=-1))
    margin = run.number("pm_deg")
    assert run.errors or margin is None or margin < PM_MIN_DEG, run.log


def test_tbuf_phase_margin_low_poles(tmp_path):
    run = simulate(tmp_path, "tbuf_stb.sp", "tbuf.spice", "standin_tbuf_loop.spice",
                   loop_params(1e4, 0.2, 2.0))
    run.assert_clean()
    assert run.value("pm_deg") == pytest.approx(phase_margin(1e4, 0.2, 2.0), abs=0.3)


def test_tbuf_inverted_loop_low_poles_does_not_pass(tmp_path):
    run = simulate(tmp_path, "tbuf_stb.sp", "tbuf.spice", "standin_tbuf_loop.spice",
                   loop_params(1e4, 0.2, 2.0, sign=-1))
    margin = run.number("pm_deg")
    assert run.errors or margin is None or margin < PM_MIN_DEG, run.log


def test_tbuf_without_probe_node(tmp_path):
    run = simulate(tmp_path, "tbuf_stb.sp", "tbuf.spice", "standin_tbuf_loop.spice",
                   loop_params(1000, 100, 400e3), edit=lambda text: rename_node(text, "x", "mux"))
    run.assert_fails("pm_deg")


# ---------------------------------------------------------------- tbuf.sp and idd.sp

def test_tbuf_gain_delta(tmp_path):
    run = simulate(tmp_path, "tbuf.sp", "eurygain.spice", "standin_eurygain_testbus.spice",
                   {"atb_ratio": 0.9})
    run.assert_clean()
    assert run.value("gain_delta_db") == pytest.approx(20 * math.log10(0.9), abs=2e-3)


def test_idd(tmp_path):
    run = simulate(tmp_path, "idd.sp", "eurygain.spice", "standin_eurygain_supply.spice")
    run.assert_clean()
    assert run.value("idd_ua") == pytest.approx(5.0, abs=0.01)
