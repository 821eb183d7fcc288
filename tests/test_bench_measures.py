# ============================================================================
# test_bench_measures.py
# Known-answer tests of the bench decks on ideal stand-ins
# ============================================================================

import math
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from deckrun import TIMEOUT_S, read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "eurygain.toml"
FRAMES = ROOT / "scripts" / "frames.py"
REGISTER = "standin_register.spice"

IDEAL_ELEMENTS = set("bcegirv")

DB_PER_CODE = 6.0206
PM_MIN_DEG = 50.0
AC_START_HZ = 0.5
AC_STOP_HZ = 2e6
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15
VDD = 1.8
VCM = VDD - 0.6
RAMP_S = 10e-6

# The bias state of the channel stand-ins: vbp under vdd, the current from
# vdd, amp's common mode from vcm. A live state unless a test says otherwise.
LIVE_BIAS = {"standin_vbp_drop": 0.9, "standin_idd": 5e-6, "standin_amp_cm": 0.0}

# Cells that a deck holds beside its device, as stand-ins
OTHER_CELLS = {"tbuf_stb.sp": {"bias.spice": "standin_tbuf_bias.spice",
                               "gain_array.spice": "standin_tbuf_array.spice"}}


# ---------------------------------------------------------------- running a deck

def simulate(tmp_path, deck, cell, standin, params=None, overrides=None, edit=None):
    """Run a copy of a bench deck on a stand-in cell with .param vdd=1.8 and .temp 27.

    params go ahead of the deck, overrides after it, where a later .param
    wins. The channel stand-ins get a live bias state unless params set it.
    """
    for source in (BENCHES / deck, BENCHES / "board.spice", BENCHES / "op_check.inc"):
        assert source.is_file(), f"{source} is missing"

    benches = tmp_path / "benches"
    cells = tmp_path / "cells"
    benches.mkdir()
    cells.mkdir()
    for source in (BENCHES / deck, BENCHES / "board.spice", BENCHES / "op_check.inc"):
        shutil.copy(source, benches / source.name)

    # Register frames from the table, as make builds them
    for name in re.findall(r'\.include\s+"\.\./build/frames/(\w+)\.spice"', (BENCHES / deck).read_text()):
        frames = tmp_path / "build" / "frames" / f"{name}.spice"
        frames.parent.mkdir(parents=True, exist_ok=True)
        subprocess.run([sys.executable, str(FRAMES), name, str(frames)], check=True)

    if standin is not None:
        text = (CASES / standin).read_text()
        if edit is not None:
            text = edit(text)
        (cells / cell).write_text(text)
        shutil.copy(CASES / REGISTER, cells / REGISTER)
        for other, case in OTHER_CELLS.get(deck, {}).items():
            shutil.copy(CASES / case, cells / other)

    return run_deck(benches, "bench on an ideal stand-in", deck, VDD, params={**LIVE_BIAS, **(params or {})},
                    overrides=overrides)


def post(run, bench):
    """Run the bench's post command of the sign-off configuration on the run's folder."""
    entries = [entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == bench]
    assert len(entries) == 1 and "post" in entries[0], f"no single post for {bench} in {CONFIG}"
    command = shlex.split(entries[0]["post"].replace("$SIGNOFF_DIR", str(run.folder)))
    assert command[0] == "python3", command
    done = subprocess.run([sys.executable, *command[1:]], cwd=ROOT, capture_output=True,
                          text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stderr
    figures = read_figures(done.stdout)
    assert all(len(values) == 1 for values in figures.values()), done.stdout
    return {name: float(values[0]) for name, values in figures.items()}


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


def ramp_lag_ms(tau, final, band):
    """Time for a first-order lag behind a 0 to final ramp of RAMP_S to come within band."""
    left = final * tau / RAMP_S * (1 - math.exp(-RAMP_S / tau))
    return 1e3 * (RAMP_S + tau * math.log(left / band))


# ---------------------------------------------------------------- decks

DECKS = ["board.spice", "ac.sp", "noise.sp", "tran0.sp", "tran18.sp", "thd_mm.sp", "idd.sp", "yield.sp",
         "tbuf.sp", "codestep.sp", "powerup.sp", "tbuf_stb.sp", "bus_noise.sp",
         "tbuf_noise.sp"]
INCLUDES = {"board.spice", "../cells/eurygain.spice", "../cells/tbuf.spice", "../cells/bias.spice",
            "../cells/gain_array.spice"}
INSTANCES = {("xdut", "eurygain"), ("xdut", "tbuf"), ("xbias", "bias"), ("xarray", "gain_array")}


@pytest.mark.parametrize("deck", DECKS)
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
            assert line.split()[1].strip('"') in INCLUDES | {f"../build/frames/{Path(deck).stem}.spice"}, line
        elif not word.startswith("."):
            first = word[0]
            if first == "x":
                assert (word, line.split()[-1]) in INSTANCES, line
            else:
                assert first in IDEAL_ELEMENTS, line


def test_missing_deck_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, "absent.sp", "eurygain.spice", "standin_eurygain_band.spice")


# ---------------------------------------------------------------- ac.sp, gain error and offsets

def band_params(gain_k=1.0, f_high=1.0, f_low=100e3, f_amp=None, off_diff=0.0, off_cm=0.0):
    return {"gain_k": gain_k, "f_high": f_high, "f_low": f_low,
            "f_amp": f_low if f_amp is None else f_amp, "off_diff": off_diff, "off_cm": off_cm}


@pytest.mark.parametrize("code, gain_k", [(0, 1.06), (1, 0.93), (2, 1.06), (3, 0.93)])
def test_ac_gain_error(tmp_path, code, gain_k):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_band.spice",
                   band_params(gain_k), {"code": code})
    run.assert_clean()
    response = 2 ** code * gain_k * highpass(1e3, 1.0) * lowpass(1e3, 100e3)
    expected = db(response) - DB_PER_CODE * code
    assert expected == pytest.approx(20 * math.log10(gain_k), abs=1e-3)
    assert run.value("gain_err_db") == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("off_diff, off_cm", [(0.012, -0.007), (-0.020, 0.015)])
def test_ac_offsets(tmp_path, off_diff, off_cm):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_band.spice",
                   band_params(off_diff=off_diff, off_cm=off_cm))
    run.assert_clean()
    assert run.value("offset_diff_mv") == pytest.approx(1e3 * off_diff, abs=1e-3)
    assert run.value("offset_cm_mv") == pytest.approx(1e3 * off_cm, abs=1e-3)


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


@pytest.mark.parametrize("f_low, f_amp", [(10e3, 20e3), (12e3, 6e3)])
def test_ac_lowpass_edge_at_amp(tmp_path, f_low, f_amp):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_band.spice",
                   band_params(1.1, 5.0, f_low, f_amp))
    run.assert_clean()
    at_out = edge(lambda f: highpass(f, 5.0) * lowpass(f, f_low), 1e3, AC_STOP_HZ)
    at_amp = edge(lambda f: highpass(f, 5.0) * lowpass(f, f_amp), 1e3, AC_STOP_HZ)
    assert run.value("flp_hz") == pytest.approx(at_out, rel=0.01)
    assert run.value("flp_amp_hz") == pytest.approx(at_amp, rel=0.01)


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
    for name in ("gain_err_db", "fhp_hz", "flp_hz", "flp_amp_hz", "peaking_db",
                 "offset_diff_mv", "offset_cm_mv"):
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


@pytest.mark.parametrize("node", ["amp", "amp_n"])
def test_ac_peaking_without_gain_stage_node(tmp_path, node):
    run = simulate(tmp_path, "ac.sp", "eurygain.spice", "standin_eurygain_peaking.spice",
                   peaking_params(2.0, 0.9), edit=lambda text: rename_node(text, node, "peak"))
    run.assert_fails("peaking_db")


# ---------------------------------------------------------------- noise.sp

@pytest.mark.parametrize("r_noise, gain_k", [(1e6, 1.0), (200e3, 0.5)])
def test_noise(tmp_path, r_noise, gain_k):
    run = simulate(tmp_path, "noise.sp", "eurygain.spice", "standin_eurygain_noise.spice",
                   {"r_noise": r_noise, "gain_k": gain_k})
    run.assert_clean()

    # r_noise and the bench's two 1 kOhm input resistors, 100 Hz to 10 kHz
    density = 4 * BOLTZMANN * KELVIN_27C * (r_noise + 2e3)
    vin = 1e6 * math.sqrt(density * (10e3 - 100))
    assert run.value("vin_uvrms") == pytest.approx(vin, rel=0.01)
    assert run.value("vout_uvrms") == pytest.approx(8 * gain_k * vin, rel=0.01)


def test_noise_missing_cell(tmp_path):
    run = simulate(tmp_path, "noise.sp", "eurygain.spice", None)
    run.assert_fails("vin_uvrms")


# ---------------------------------------------------------------- bus_noise.sp

def bus_noise_params(gain_k=1.0, r_noise=200e3, r_outp=1e6, r_outn=3e6, vbp_drop=1.0, amp_cm=0.005):
    return {"gain_k": gain_k, "r_noise": r_noise, "r_outp": r_outp, "r_outn": r_outn,
            "vbp_drop": vbp_drop, "amp_cm": amp_cm}


def thermal(resistance):
    return 4 * BOLTZMANN * KELVIN_27C * resistance


@pytest.mark.parametrize("code, gain_k", [(0, 1.06), (3, 0.93)])
def test_bus_noise(tmp_path, code, gain_k):
    params = bus_noise_params(gain_k)
    run = simulate(tmp_path, "bus_noise.sp", "eurygain.spice", "standin_eurygain_bus_noise.spice",
                   params, {"code": code})
    run.assert_clean()

    # The input carries r_noise and the bench's two 1 kOhm resistors, each
    # output its own resistor and the board's 10 kOhm into vcm.
    gain = 2 ** code * gain_k
    common = (gain / 2) ** 2 * thermal(params["r_noise"] + 2e3) + thermal(10e3)
    expected = {"outp_nv": common + thermal(params["r_outp"]),
                "outn_nv": common + thermal(params["r_outn"]),
                "diff_nv": gain ** 2 * thermal(params["r_noise"] + 2e3)
                           + thermal(params["r_outp"] + params["r_outn"])}
    for name, density in expected.items():
        assert run.value(name) == pytest.approx(1e9 * math.sqrt(density), rel=1e-3), name
    assert run.value("input_nv") == pytest.approx(1e9 * math.sqrt(expected["diff_nv"]) / gain, rel=1e-3)
    for name in ("outp", "outn", "diff"):
        assert run.value(f"{name}_gain_less_nominal_db") == pytest.approx(20 * math.log10(gain_k), abs=1e-3)
    assert run.value("vbp_below_vdd_v") == pytest.approx(1.0, abs=1e-6)
    assert run.value("amp_cm_mv") == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"vbp_drop": 0.1}, "the bias is dead"), ({"amp_cm": 0.15}, "common mode is 150 mV"),
    ({"amp_cm": -0.15}, "common mode is -150 mV"), ({"gain_k": 0.5}, "off its gain")],
    ids=["dead_bias", "amp_high", "amp_low", "gain_off"])
def test_bus_noise_refuses_a_dead_operating_point(tmp_path, change, message):
    run = simulate(tmp_path, "bus_noise.sp", "eurygain.spice", "standin_eurygain_bus_noise.spice",
                   {**bus_noise_params(), **change})
    assert len(run.errors) == 1 and message in run.errors[0], run.log


def test_bus_noise_missing_cell(tmp_path):
    run = simulate(tmp_path, "bus_noise.sp", "eurygain.spice", None)
    run.assert_fails("outp_nv")


# ---------------------------------------------------------------- tbuf_noise.sp

def tbuf_noise_params(r_outp=1e6, r_outn=4e6, follow_gain=1.0, follow_off=0.0, r_bias=3e6):
    return {"r_outp": r_outp, "r_outn": r_outn, "follow_gain": follow_gain,
            "follow_off": follow_off, "r_bias": r_bias}


def test_tbuf_noise(tmp_path):
    params = tbuf_noise_params()
    run = simulate(tmp_path, "tbuf_noise.sp", "tbuf.spice", "standin_tbuf_noise.spice", params)
    run.assert_clean()

    # Referred to the source, through the bench's 600 kOhm and 4 pF
    source = abs(1 / (1 + 2j * math.pi * 1e3 * 600e3 * 4e-12))
    for name in ("outp", "outn"):
        density = thermal(params[f"r_{name}"])
        assert run.value(f"tbuf_{name}_nv") == pytest.approx(1e9 * math.sqrt(density) / source, rel=1e-4)
        assert run.value(f"tbuf_{name}_gain_db") == pytest.approx(20 * math.log10(source), abs=1e-4)
        assert run.value(f"tbuf_{name}_follow_mv") == pytest.approx(0.0, abs=1e-6)


# The last case follows at DC, 1.2 V, and has a gain of 0.9 at 1 kHz.
@pytest.mark.parametrize("change, message, count", [
    ({"follow_off": 0.05}, "atb 50 mV from outp", 2), ({"r_bias": 0.5e6}, "ibuf at 0.1 V", 2),
    ({"follow_gain": 0.9, "follow_off": 0.12}, "off unity gain", 1)],
    ids=["not_following", "no_bias", "gain_off"])
def test_tbuf_noise_refuses_a_dead_operating_point(tmp_path, change, message, count):
    run = simulate(tmp_path, "tbuf_noise.sp", "tbuf.spice", "standin_tbuf_noise.spice",
                   {**tbuf_noise_params(), **change})
    assert len(run.errors) == count and message in run.errors[0], run.log


# ---------------------------------------------------------------- yield.sp

YIELD_CASES = {
    # name: gain errors (dB), outp and outn against vcm (mV) at codes 0 to 3,
    # then the worst error, worst outp - outn, worst output against vcm, and pass
    "worsts_at_code0":     ([0.50,  0.10, -0.20,  0.30], [  60, 10, -5,  20], [ -20,  15, -5,  10],
                            0.50,  80,   60, 1),
    "worsts_at_code3":     ([0.30, -0.20,  0.10, -0.50], [  10, 15, -5,  20], [  10, -15, -5, -70],
                            -0.50, 90,  -70, 1),
    "diff_negative":       ([0.10,  0.10,  0.10,  0.10], [ -40,  5,  5,   5], [  55,   5,  5,   5],
                            0.10, -95,   55, 1),
    "diff_just_outside":   ([0.10,  0.10,  0.10,  0.10], [   0,  0, 51,   0], [   0,   0, -50,  0],
                            0.10, 101,   51, 0),
    "cm_just_inside":      ([0.10,  0.10,  0.10,  0.10], [ -99,  0,  0,   0], [ -60,   0,  0,   0],
                            0.10, -39,  -99, 1),
    "cm_outn_outside":     ([0.10,  0.10,  0.10,  0.10], [   0,  0,  0,  40], [   0,   0,  0, 101],
                            0.10, -61,  101, 0),
    "cm_outp_outside":     ([0.10,  0.10,  0.10,  0.10], [-101,  0,  0,   0], [ -90,   0,  0,   0],
                            0.10, -11, -101, 0),
    "gain_just_inside":    ([0.59,  0.00,  0.20, -0.30], [   5,  5,  5,   5], [   5,   5,  5,   5],
                            0.59,   0,    5, 1),
    "gain_just_outside":   ([0.20,  0.00,  0.61, -0.30], [   5,  5,  5,   5], [   5,   5,  5,   5],
                            0.61,   0,    5, 0),
    "negative_outside":    ([0.20, -0.61,  0.30,  0.00], [   5,  5,  5,   5], [   5,   5,  5,   5],
                            -0.61,  0,    5, 0),
}


def yield_params(errors, outp, outn, broken_code=-9):
    params = {f"err_db{code}": error for code, error in enumerate(errors)}
    params.update({f"offp_mv{code}": offset for code, offset in enumerate(outp)})
    params.update({f"offn_mv{code}": offset for code, offset in enumerate(outn)})
    params["broken_code"] = broken_code
    return params


@pytest.mark.parametrize("case", YIELD_CASES.values(), ids=YIELD_CASES.keys())
def test_yield(tmp_path, case):
    errors, outp, outn, worst_error, worst_diff, worst_cm, passed = case
    run = simulate(tmp_path, "yield.sp", "eurygain.spice", "standin_eurygain_yield.spice",
                   yield_params(errors, outp, outn))
    run.assert_clean()
    for code in range(4):
        assert run.value(f"gain_err_code{code}") == pytest.approx(errors[code], abs=1e-4)
        assert run.value(f"offset_diff_code{code}") == pytest.approx(outp[code] - outn[code], abs=1e-3)
    assert run.value("analysed_codes") == 4
    assert run.value("gain_err_worst_db") == pytest.approx(worst_error, abs=1e-4)
    assert run.value("offset_diff_worst_mv") == pytest.approx(worst_diff, abs=1e-3)
    assert run.value("offset_cm_worst_mv") == pytest.approx(worst_cm, abs=1e-3)
    assert run.value("pass") == passed


@pytest.mark.parametrize("broken_code", [0, 2, 3])
def test_yield_failed_operating_point(tmp_path, broken_code):
    run = simulate(tmp_path, "yield.sp", "eurygain.spice", "standin_eurygain_yield.spice",
                   yield_params([0.1, 0.2, 0.3, 0.4], [10, 20, 30, 40], [5, 5, 5, 5], broken_code))
    assert run.errors, run.log
    assert run.value("analysed_codes") <= 3
    assert run.number("pass") == 0
    assert "gain_err_worst_db" not in run.figures
    assert f"gain_err_code{broken_code}" not in run.figures


def test_yield_missing_cell(tmp_path):
    run = simulate(tmp_path, "yield.sp", "eurygain.spice", None)
    for name in ("gain_err_worst_db", "offset_diff_worst_mv", "offset_cm_worst_mv"):
        run.assert_fails(name)
    assert run.number("pass") in (None, 0)


# ---------------------------------------------------------------- tbuf_stb.sp

def loop_params(gain, pole1, pole2, sign=1):
    return {"loop_gain": gain, "loop_pole1": pole1, "loop_pole2": pole2, "loop_sign": sign,
            "loop_tilt": 0, "loop_bus_tilt": 0}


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


# ---------------------------------------------------------------- tran0.sp and tran18.sp

def tran_params(gain_k=1.0, c2=0.0, m2=0.0, atb_ratio=1.0, out_share=0.5):
    return {"gain_k": gain_k, "c2": c2, "m2": m2, "atb_ratio": atb_ratio, "out_share": out_share}


def tran_expected(code, vpp, gain_k, c2, m2):
    """Known figures of the tran stand-in: diff = y + c2 y^2, common mode m2 y^2."""
    amplitude = 2 ** code * gain_k * vpp / 2
    return {"gain_err_db": 20 * math.log10(gain_k),
            "hd2_db": 20 * math.log10(abs(c2) * amplitude / 2),
            "cm_2k_mv": 1e3 * abs(m2) * amplitude ** 2 / 2,
            "cm_pp_mv": 1e3 * abs(m2) * amplitude ** 2}


@pytest.mark.parametrize("gain_k, c2, m2", [(1.05, 0.1, 0.2), (0.96, -0.3, -0.05)])
def test_tran0(tmp_path, gain_k, c2, m2):
    run = simulate(tmp_path, "tran0.sp", "eurygain.spice", "standin_eurygain_tran.spice",
                   tran_params(gain_k, c2, m2))
    run.assert_clean()
    found = post(run, "tran0")
    expected = tran_expected(0, 0.4, gain_k, c2, m2)
    assert found["gain_err_db"] == pytest.approx(expected["gain_err_db"], abs=2e-3)
    assert found["hd2_db"] == pytest.approx(expected["hd2_db"], abs=0.05)
    assert found["thd_db"] == pytest.approx(expected["hd2_db"], abs=0.05)
    assert found["hd3_db"] < expected["hd2_db"] - 40
    assert found["cm_2k_mv"] == pytest.approx(expected["cm_2k_mv"], rel=0.01)
    assert found["cm_pp_mv"] == pytest.approx(expected["cm_pp_mv"], rel=0.01)


def test_tran18_through_register(tmp_path):
    gain_k, c2, m2 = 0.95, 0.2, 0.5
    run = simulate(tmp_path, "tran18.sp", "eurygain.spice", "standin_eurygain_tran.spice",
                   tran_params(gain_k, c2, m2))
    run.assert_clean()
    assert run.value("en4_late") == pytest.approx(VDD, abs=1e-3)
    assert run.value("fast_late") == pytest.approx(0.0, abs=1e-3)
    found = post(run, "tran18")
    expected = tran_expected(3, 0.05, gain_k, c2, m2)
    assert found["gain_err_db"] == pytest.approx(expected["gain_err_db"], abs=2e-3)
    assert found["hd2_db"] == pytest.approx(expected["hd2_db"], abs=0.05)
    assert found["cm_2k_mv"] == pytest.approx(expected["cm_2k_mv"], rel=0.01)
    assert found["cm_pp_mv"] == pytest.approx(expected["cm_pp_mv"], rel=0.01)


# ---------------------------------------------------------------- thd_mm.sp

# Unequal gains and both signs of the square term; the code is set by the
# gain pins, so a reference that missed the code's 2^k would read 18 dB off.
@pytest.mark.parametrize("code, vpp, gain_k, c2", [(0, 0.4, 1.05, 0.1), (3, 0.05, 0.96, -0.3)])
def test_thd_mm(tmp_path, code, vpp, gain_k, c2):
    run = simulate(tmp_path, "thd_mm.sp", "eurygain.spice", "standin_eurygain_tran.spice",
                   tran_params(gain_k, c2, 0.2), {"code": code, "vpp": vpp})
    run.assert_clean()
    found = post(run, "thd_mm")
    expected = tran_expected(code, vpp, gain_k, c2, 0.2)
    assert found["gain_err_db"] == pytest.approx(expected["gain_err_db"], abs=2e-3)
    assert found["hd2_db"] == pytest.approx(expected["hd2_db"], abs=0.05)
    assert found["thd_db"] == pytest.approx(expected["hd2_db"], abs=0.05)
    assert found["cm_2k_mv"] == pytest.approx(expected["cm_2k_mv"], rel=0.01)


def test_thd_mm_missing_cell(tmp_path):
    run = simulate(tmp_path, "thd_mm.sp", "eurygain.spice", None)
    run.assert_fails("op_live")
    assert not (run.folder / "tran.dat").is_file() or run.errors


def test_tran18_missing_cell(tmp_path):
    run = simulate(tmp_path, "tran18.sp", "eurygain.spice", None)
    run.assert_fails("en4_late")
    assert not (run.folder / "tran.dat").is_file() or run.errors


# ---------------------------------------------------------------- tbuf.sp and idd.sp

@pytest.mark.parametrize("atb_ratio", [0.9, 1.05])
def test_tbuf_gain_delta(tmp_path, atb_ratio):
    # outp carries 0.6 of the output and outn 0.4, so atb from outn would read 3.5 dB low
    run = simulate(tmp_path, "tbuf.sp", "eurygain.spice", "standin_eurygain_tran.spice",
                   tran_params(atb_ratio=atb_ratio, out_share=0.6))
    run.assert_clean()
    assert run.value("buf_on") == pytest.approx(VDD, abs=1e-3)
    assert run.value("gain_delta_db") == pytest.approx(20 * math.log10(atb_ratio), abs=2e-3)


def test_idd(tmp_path):
    run = simulate(tmp_path, "idd.sp", "eurygain.spice", "standin_eurygain_supply.spice")
    run.assert_clean()
    assert run.value("idd_ua") == pytest.approx(5.0, abs=0.01)


# ---------------------------------------------------------------- codestep.sp

def step_params(vos, tau_slow=20e-3, tau_fast=0.5e-3, vres=0.0):
    return {"vos": vos, "tau_slow": tau_slow, "tau_fast": tau_fast, "vres": vres}


def deck_param(deck, name):
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", (BENCHES / deck).read_text())
    assert match, f"no .param {name} in {deck}"
    return match.group(1)


def test_codestep_step_time_agrees():
    """The gain step, the first frame and the post's step time are one time."""
    tstep = deck_param("codestep.sp", "tstep")
    assert tstep == "500u"
    table = tomllib.loads((BENCHES / "frames.toml").read_text())
    assert table["codestep"]["frames"][0]["start_us"] == 500
    command = [entry["post"] for entry in tomllib.loads(CONFIG.read_text())["bench"]
               if entry["name"] == "codestep"]
    assert len(command) == 1 and f"--after {tstep} " in command[0] + " "


@pytest.mark.parametrize("vres", [0.0, -60e-3])
@pytest.mark.parametrize("fastsettle", [1, 0])
def test_codestep(tmp_path, fastsettle, vres):
    vos, tau_slow, tau_fast = 5e-3, 20e-3, 0.5e-3
    run = simulate(tmp_path, "codestep.sp", "eurygain.spice", "standin_eurygain_step.spice",
                   step_params(vos, tau_slow, tau_fast, vres), {"fastsettle": fastsettle})
    run.assert_clean()
    found = post(run, "codestep")

    # From 1 vos settled at code 0 to 8 vos, fast set 9 us after the step when
    # asked; the tail is read against the settled output, the servo's own vres.
    assert run.value("diff_op_mv") == pytest.approx(1e3 * vres, abs=1e-3)
    peak = 7 * vos
    if fastsettle:
        hold = 9e-6
        settle = hold + tau_fast * math.log(peak * math.exp(-hold / tau_slow) / 10e-3)
        assert settle < 3e-3
    else:
        settle = tau_slow * math.log(peak / 10e-3)
    assert found["step_peak_mv"] == pytest.approx(1e3 * peak, rel=1e-3)
    assert found["settle_ms"] == pytest.approx(1e3 * settle, abs=0.01)
    assert run.value("fastsettle") == fastsettle
    assert run.value("fast_max") == pytest.approx(VDD * fastsettle, abs=1e-3)
    assert run.value("fast_end") == pytest.approx(0.0, abs=1e-3)


def test_codestep_unsettled_fails(tmp_path):
    run = simulate(tmp_path, "codestep.sp", "eurygain.spice", "standin_eurygain_step.spice",
                   step_params(5e-3, tau_slow=200e-3), {"fastsettle": 0})
    run.assert_clean()
    with pytest.raises(AssertionError, match="end of the record"):
        post(run, "codestep")


# ---------------------------------------------------------------- powerup.sp

def test_powerup(tmp_path):
    tau_cm, tau_srv, off_diff, off_cm, off_amp = 2e-3, 5e-3, 3e-3, -7e-3, 2e-3
    run = simulate(tmp_path, "powerup.sp", "eurygain.spice", "standin_eurygain_powerup.spice",
                   {"tau_cm": tau_cm, "tau_srv": tau_srv, "k_out": 1.0, "off_diff": off_diff,
                    "off_cm": off_cm, "off_amp": off_amp})
    run.assert_clean()
    found = post(run, "powerup")

    # amp's common mode and srv each lag a ramp to their operating points, and
    # the output is srv's lag plus off_diff, inside 10 mV once the lag is under 7 mV.
    assert run.value("srv_op_v") == pytest.approx(VCM, abs=1e-6)
    assert found["cm_settle_ms"] == pytest.approx(ramp_lag_ms(tau_cm, VCM, 5e-3), abs=0.01)
    assert found["srv_settle_ms"] == pytest.approx(ramp_lag_ms(tau_srv, VCM, 5e-3), abs=0.01)
    assert found["out_settle_ms"] == pytest.approx(ramp_lag_ms(tau_srv, VCM, 7e-3), abs=0.01)
    assert run.value("offset_diff_mv") == pytest.approx(1e3 * off_diff, abs=0.02)
    assert run.value("offset_cm_mv") == pytest.approx(1e3 * off_cm, abs=0.02)
    assert run.value("offset_amp_cm_mv") == pytest.approx(1e3 * off_amp, abs=0.02)


def test_powerup_common_mode_unsettled_fails(tmp_path):
    run = simulate(tmp_path, "powerup.sp", "eurygain.spice", "standin_eurygain_powerup.spice",
                   {"tau_cm": 100e-3, "tau_srv": 5e-3, "k_out": 1.0, "off_diff": 3e-3,
                    "off_cm": 0.0, "off_amp": -9e-3})
    run.assert_clean()
    with pytest.raises(AssertionError, match="cm_settle_ms: still"):
        post(run, "powerup")


def test_powerup_missing_cell(tmp_path):
    run = simulate(tmp_path, "powerup.sp", "eurygain.spice", None)
    run.assert_fails("offset_diff_mv")


# ---------------------------------------------------------------- operating-point check

# Each deck on a live stand-in, with the figure that a failed check must take away
CHECKED = {
    "ac.sp":           ("standin_eurygain_band.spice", band_params(), "gain_err_db", 1),
    "curves_ac.sp":    ("standin_eurygain_band.spice", band_params(), "gain_1k_db", 1),
    "noise.sp":        ("standin_eurygain_noise.spice", {"r_noise": 1e6, "gain_k": 1.0}, "vin_uvrms", 1),
    "curves_noise.sp": ("standin_eurygain_noise.spice", {"r_noise": 1e6, "gain_k": 1.0}, "density_1k_nv", 1),
    "yield.sp":        ("standin_eurygain_yield.spice", yield_params([0.1] * 4, [5] * 4, [5] * 4), "pass", 4),
    "tran0.sp":        ("standin_eurygain_tran.spice", tran_params(1.0, 0.1, 0.2), None, 1),
    "tran18.sp":       ("standin_eurygain_tran.spice", tran_params(0.95, 0.2, 0.5), "en4_late", 1),
    "thd_mm.sp":       ("standin_eurygain_tran.spice", tran_params(1.0, 0.1, 0.2), None, 1),
    "tbuf.sp":         ("standin_eurygain_tran.spice", tran_params(out_share=0.6), "gain_delta_db", 1),
    "idd.sp":          ("standin_eurygain_supply.spice", {}, "idd_ua", 1),
    "codestep.sp":     ("standin_eurygain_step.spice", step_params(5e-3), "fast_end", 2),
}

# The dead state that .noise once fell onto at sf, one symptom at a time
DEAD_STATES = {
    "vbp_at_vdd":          {"standin_vbp_drop": 0.0},
    "supply_current_low":  {"standin_idd": 0.5e-6},
    "supply_current_high": {"standin_idd": 25e-6},
    "amp_below_vcm":       {"standin_amp_cm": -1.07},
}


DEAD_MESSAGES = {
    "vbp_at_vdd":          "vdd - xdut.vbp is 0 V",
    "supply_current_low":  "vdd current 0.5 to 0.5 uA",
    "supply_current_high": "vdd current 25 to 25 uA",
    "amp_below_vcm":       "amp's common mode is 1070 mV from vcm",
}


@pytest.mark.parametrize("deck", CHECKED)
def test_live_state_passes_the_check(tmp_path, deck):
    standin, params, figure, checks = CHECKED[deck]
    run = simulate(tmp_path, deck, "eurygain.spice", standin, params)
    run.assert_clean()
    if figure is None:
        assert (run.folder / "tran.dat").is_file(), run.log
    else:
        assert figure in run.figures, run.log
    run.assert_live(checks)


@pytest.mark.parametrize("state", DEAD_STATES)
@pytest.mark.parametrize("deck", CHECKED)
def test_dead_state_fails(tmp_path, deck, state):
    standin, params, figure, _ = CHECKED[deck]
    run = simulate(tmp_path, deck, "eurygain.spice", standin, {**params, **DEAD_STATES[state]})
    run.assert_not_live(DEAD_MESSAGES[state])

    # The figures are still printed, so a circuit fault fails its own rows.
    if figure is None:
        assert (run.folder / "tran.dat").is_file(), run.log
    else:
        assert figure in run.figures, run.log
