# ============================================================================
# test_harmonics.py
# Known-answer tests of the THD, gain and common-mode measurement
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eurygain import harmonics

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

F0 = 1000.0
PERIOD = 1.0 / F0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ASSIGNMENT = re.compile(r"\w+\s*=\s*\w+")
EXPECTED = ["vout_pk", "vout_phase_deg", "vin_pk", "vin_phase_deg", "gain_db",
            "gain_err_db", "phase_deg", "thd_db", "hd2_db", "hd3_db"]
COMMON_MODE = ["cm_2k_mv", "cm_pp_mv"]


# ---------------------------------------------------------------- helpers

def signal(time, amplitude=0.2, offset=0.0, harmonics=(), phase=0.0):
    """Sine of F0 plus harmonics given as (order, fraction of the fundamental)."""
    angle = 2 * math.pi * F0 * time + phase
    value = offset + amplitude * np.sin(angle)
    for order, fraction in harmonics:
        value += fraction * amplitude * np.sin(order * angle)
    return value


def write_wrdata(path, time, vectors, paired=True, names=None):
    lines = []
    if names is not None:
        fields = []
        for name in names:
            fields += ["time", name] if paired else [name]
        if not paired:
            fields.insert(0, "time")
        lines.append(" " + "".join(f"{field:<15} " for field in fields))
    for row in range(time.size):
        fields = []
        for vector in vectors:
            fields += [time[row], vector[row]] if paired else [vector[row]]
        if not paired:
            fields.insert(0, time[row])
        lines.append(" " + "".join(f"{value: .8e} " for value in fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def uniform_time(periods=6, points=400):
    return np.arange(periods * points + 1) * (PERIOD / points)


def run(capsys, path, *extra, start="1m", periods="4", nominal="0"):
    argv = [str(path), "--f0", "1k", "--start", start, "--periods", periods,
            "--nominal-db", nominal, *extra]
    code = harmonics.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(capsys, path, *extra, **options):
    code, out, err = run(capsys, path, *extra, **options)
    assert code == 0, err
    found = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in found, f"{match.group(1)} printed twice"
            found[match.group(1)] = float(match.group(2))
        else:
            assert not ASSIGNMENT.search(line), f"stray assignment on stdout: {line}"
    assert list(found) == EXPECTED + (COMMON_MODE if "--cm" in extra else [])
    return found, out


def fails(capsys, path, *extra, message, **options):
    code, out, err = run(capsys, path, *extra, **options)
    assert code != 0
    assert not FIGURE.search(out) and out == ""
    assert re.search(message, err), err


def two_tone(tmp_path, harmonics_out, name="case.dat", **options):
    time = uniform_time()
    reference = signal(time, 0.2)
    output = signal(time, 0.4, offset=0.9, harmonics=harmonics_out)
    return write_wrdata(tmp_path / name, time, [output, reference], **options)


# ---------------------------------------------------------------- known answers

def test_pure_sine(tmp_path, capsys):
    path = two_tone(tmp_path, ())
    found, _ = figures(capsys, path, nominal="6.0206")
    assert found["thd_db"] < -100
    assert abs(found["gain_err_db"]) < 1e-3
    assert found["vout_pk"] == pytest.approx(0.4, rel=1e-6)
    assert found["vin_pk"] == pytest.approx(0.2, rel=1e-6)


def test_second_harmonic(tmp_path, capsys):
    found, _ = figures(capsys, two_tone(tmp_path, [(2, 0.01)]))
    assert found["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["hd3_db"] < -100


def test_third_harmonic(tmp_path, capsys):
    found, _ = figures(capsys, two_tone(tmp_path, [(3, 0.005)]))
    assert found["thd_db"] == pytest.approx(-46.02, abs=0.01)
    assert found["hd3_db"] == pytest.approx(-46.02, abs=0.01)
    assert found["hd2_db"] < -100


def test_second_and_third_combined(tmp_path, capsys):
    found, _ = figures(capsys, two_tone(tmp_path, [(2, 0.01), (3, 0.005)]))
    assert found["thd_db"] == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.01)
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["hd3_db"] == pytest.approx(-46.02, abs=0.01)


def test_third_above_second(tmp_path, capsys):
    found, _ = figures(capsys, two_tone(tmp_path, [(2, 0.001), (3, 0.02)]))
    assert found["hd2_db"] == pytest.approx(-60.0, abs=0.01)
    assert found["hd3_db"] == pytest.approx(-33.98, abs=0.01)


def test_ninth_counted_tenth_not(tmp_path, capsys):
    found, _ = figures(capsys, two_tone(tmp_path, [(9, 0.01), (10, 0.1)]))
    assert found["thd_db"] == pytest.approx(-40.0, abs=0.01)


def test_gain_of_two(tmp_path, capsys):
    path = two_tone(tmp_path, ())
    found, _ = figures(capsys, path, nominal="6.0206")
    assert abs(found["gain_err_db"]) < 1e-3
    found, _ = figures(capsys, path, nominal="0")
    assert found["gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert found["gain_err_db"] == pytest.approx(6.0206, abs=1e-3)


def test_swapped_columns_negate_gain(tmp_path, capsys):
    path = two_tone(tmp_path, ())
    found, _ = figures(capsys, path, "--out", "2", "--ref", "1")
    assert found["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert found["vout_pk"] == pytest.approx(0.2, rel=1e-6)
    assert found["vin_pk"] == pytest.approx(0.4, rel=1e-6)


def test_inverted_output(tmp_path, capsys):
    time = uniform_time()
    reference = signal(time, 0.2)
    path = write_wrdata(tmp_path / "inverted.dat", time, [0.9 - 2 * reference, reference])
    found, _ = figures(capsys, path, nominal="6.0206")
    assert abs(found["gain_err_db"]) < 1e-3
    assert abs(found["phase_deg"]) == pytest.approx(180.0, abs=0.01)


def test_lagging_output_phase_sign(tmp_path, capsys):
    time = uniform_time()
    reference = signal(time, 0.2)
    output = signal(time, 0.2, phase=-math.radians(30))
    found, _ = figures(capsys, write_wrdata(tmp_path / "lag.dat", time, [output, reference]))
    assert found["phase_deg"] == pytest.approx(-30.0, abs=0.01)
    found, _ = figures(capsys, tmp_path / "lag.dat", "--out", "2", "--ref", "1")
    assert found["phase_deg"] == pytest.approx(30.0, abs=0.01)


def test_phase_against_window_start(tmp_path, capsys):
    found, _ = figures(capsys, two_tone(tmp_path, ()), start="1.25m")
    assert found["vin_phase_deg"] == pytest.approx(0.0, abs=0.01)
    assert found["vout_phase_deg"] == pytest.approx(0.0, abs=0.01)


# ---------------------------------------------------------------- common mode

def with_common_mode(tmp_path, common, name="cm.dat", **options):
    time = uniform_time()
    reference = signal(time, 0.2)
    output = signal(time, 0.4, harmonics=[(2, 0.01)])
    return write_wrdata(tmp_path / name, time, [output, reference, common(time)], **options)


def test_common_mode_second_harmonic(tmp_path, capsys):
    angle = 2 * math.pi * F0
    path = with_common_mode(tmp_path, lambda t: 1.2 + 0.004 * np.cos(2 * angle * t))
    found, out = figures(capsys, path, "--cm", "3")
    assert found["cm_2k_mv"] == pytest.approx(4.0, rel=1e-4)
    assert found["cm_pp_mv"] == pytest.approx(8.0, rel=1e-4)
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.01)
    assert "common mode vector 3" in out


def test_common_mode_other_lines(tmp_path, capsys):
    # 3 mV at f0 and 1 mV at 3 f0 move the peak-to-peak but not the 2 f0 line
    angle = 2 * math.pi * F0

    def common(t):
        return 1.2 + 0.003 * np.sin(angle * t) + 0.001 * np.sin(3 * angle * t)

    found, _ = figures(capsys, with_common_mode(tmp_path, common), "--cm", "3")
    dense = common(np.linspace(0, PERIOD, 100001))
    assert found["cm_2k_mv"] < 1e-6
    assert found["cm_pp_mv"] == pytest.approx(1e3 * (dense.max() - dense.min()), rel=1e-4)


def test_common_mode_only_in_window(tmp_path, capsys):
    # A 50 mV step at 0.5 ms lies before the 1 ms window
    angle = 2 * math.pi * F0
    path = with_common_mode(tmp_path, lambda t: 1.2 + 0.05 * (t < 0.5e-3)
                            + 0.002 * np.sin(2 * angle * t))
    found, _ = figures(capsys, path, "--cm", "3")
    assert found["cm_pp_mv"] == pytest.approx(4.0, rel=1e-4)
    assert found["cm_2k_mv"] == pytest.approx(2.0, rel=1e-4)


def test_common_mode_by_name(tmp_path, capsys):
    angle = 2 * math.pi * F0
    path = with_common_mode(tmp_path, lambda t: 1.2 + 0.004 * np.sin(2 * angle * t),
                            names=["v(outp)-v(outn)", "v(inp)-v(inn)", "v(amp)"])
    found, _ = figures(capsys, path, "--cm", "v(amp)")
    assert found["cm_2k_mv"] == pytest.approx(4.0, rel=1e-4)
    found, _ = figures(capsys, path, "--cm", "v(outp)-v(outn)")
    assert found["cm_2k_mv"] == pytest.approx(4.0, rel=1e-3)
    assert found["cm_pp_mv"] == pytest.approx(800.0, rel=1e-3)


def test_common_mode_missing(tmp_path, capsys):
    fails(capsys, two_tone(tmp_path, ()), "--cm", "3", message="vectors 1 to 2")
    path = with_common_mode(tmp_path, lambda t: np.full(t.size, 1.2), names=["a", "b", "c"])
    fails(capsys, path, "--cm", "v(amp)", message="no single column named")


def test_common_mode_flat(tmp_path, capsys):
    found, _ = figures(capsys, with_common_mode(tmp_path, lambda t: np.full(t.size, 1.2)),
                       "--cm", "3")
    assert found["cm_2k_mv"] == 0.0
    assert found["cm_pp_mv"] == 0.0


# ---------------------------------------------------------------- grids and forms

def test_grid_used_as_is(tmp_path, capsys):
    _, out = figures(capsys, two_tone(tmp_path, ()))
    assert "400 points a period used as is" in out


def test_window_off_the_data_grid(tmp_path, capsys):
    found, out = figures(capsys, two_tone(tmp_path, [(2, 0.01)]), start="1.0013m")
    assert "resampled" in out
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_period_not_whole_steps(tmp_path, capsys):
    time = np.arange(2001) * 3e-6
    reference = signal(time, 0.2)
    output = signal(time, 0.4, harmonics=[(3, 0.005)])
    path = write_wrdata(tmp_path / "steps.dat", time, [output, reference])
    found, out = figures(capsys, path, periods="5")
    assert "resampled" in out
    assert found["hd3_db"] == pytest.approx(-46.02, abs=0.01)
    assert found["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_non_uniform_grid(tmp_path, capsys):
    rng = np.random.default_rng(5)
    time = uniform_time()
    step = time[1]
    time[1:-1] += rng.uniform(-0.3, 0.3, time.size - 2) * step
    reference = signal(time, 0.2)
    output = signal(time, 0.4, offset=0.9, harmonics=[(2, 0.01)])
    path = write_wrdata(tmp_path / "jitter.dat", time, [output, reference])
    found, out = figures(capsys, path, nominal="6.0206")
    assert "resampled" in out
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["hd3_db"] < -100
    assert abs(found["gain_err_db"]) < 1e-3


@pytest.mark.parametrize("paired", [True, False])
@pytest.mark.parametrize("names", [None, ["v(out)", "v(inp)-v(inn)"]])
def test_column_forms(tmp_path, capsys, paired, names):
    path = two_tone(tmp_path, [(2, 0.01)], paired=paired, names=names)
    found, out = figures(capsys, path, nominal="6.0206")
    assert ("4 columns, a time column per vector" if paired else "3 columns, one time column") in out
    assert ("with a header" if names else "without a header") in out
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.01)
    assert abs(found["gain_err_db"]) < 1e-3


def test_columns_by_name(tmp_path, capsys):
    path = two_tone(tmp_path, (), names=["v(out)", "v(inp) - v(inn)"])
    found, out = figures(capsys, path, "--out", "v(inp) - v(inn)", "--ref", "V(OUT)")
    assert found["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert "output v(inp) - v(inn), reference v(out)" in out


def test_singlescale_name_with_spaces(tmp_path, capsys):
    path = two_tone(tmp_path, (), paired=False, names=["v(out)", "v(a) - v(b)"])
    found, _ = figures(capsys, path, "--ref", "v(a) - v(b)")
    assert found["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_third_vector(tmp_path, capsys):
    time = uniform_time()
    reference = signal(time, 0.2)
    vectors = [signal(time, 0.1), reference, signal(time, 0.8)]
    path = write_wrdata(tmp_path / "three.dat", time, vectors, paired=False)
    found, _ = figures(capsys, path, "--out", "3", "--ref", "1")
    assert found["gain_db"] == pytest.approx(20 * math.log10(8), abs=1e-3)


def test_repeated_times_merged(tmp_path, capsys):
    time = uniform_time()
    time = np.insert(time, 1000, time[1000])
    reference = signal(time, 0.2)
    path = write_wrdata(tmp_path / "repeat.dat", time, [2 * reference, reference])
    found, out = figures(capsys, path)
    assert "1 repeated times merged" in out
    assert found["gain_db"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("name", ["wrdata_sine_4col.dat", "wrdata_sine_3col.dat"])
def test_ngspice_output(capsys, name):
    found, _ = figures(capsys, CASES / name, start="0.25m", periods="1", nominal="6.0206")
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.01)
    assert found["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert abs(found["gain_err_db"]) < 1e-3
    assert found["vin_pk"] == pytest.approx(0.2, rel=1e-4)
    assert found["vin_phase_deg"] == pytest.approx(0.0, abs=0.01)


# ---------------------------------------------------------------- failures

def test_missing_file(tmp_path, capsys):
    fails(capsys, tmp_path / "absent.dat", message="no such file")


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.dat"
    path.write_text("")
    fails(capsys, path, message="no data rows")


def test_header_only(tmp_path, capsys):
    path = tmp_path / "header.dat"
    path.write_text(" time v(out) v(in)\n")
    fails(capsys, path, message="no data rows")


def test_garbled_line(tmp_path, capsys):
    path = two_tone(tmp_path, ())
    lines = path.read_text().splitlines()
    lines.insert(50, "Warning: timestep too small")
    path.write_text("\n".join(lines))
    fails(capsys, path, message="line 51 is not numeric")


def test_garbled_first_line(tmp_path, capsys):
    path = two_tone(tmp_path, ())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(lines[0].split()[2], "0.5.5")
    path.write_text("\n".join(lines))
    fails(capsys, path, message="line 1 is not numeric")


def test_ragged_columns(tmp_path, capsys):
    path = two_tone(tmp_path, ())
    lines = path.read_text().splitlines()
    lines[70] = " ".join(lines[70].split()[:3])
    path.write_text("\n".join(lines))
    fails(capsys, path, message="line 71 has 3 columns")


def test_not_finite(tmp_path, capsys):
    path = two_tone(tmp_path, ())
    lines = path.read_text().splitlines()
    lines[90] = lines[90].replace(lines[90].split()[1], "nan")
    path.write_text("\n".join(lines))
    fails(capsys, path, message="not finite")


def test_binary_file(tmp_path, capsys):
    path = tmp_path / "binary.raw"
    path.write_bytes(bytes(range(256)))
    fails(capsys, path, message="not a text file")


def test_single_vector(tmp_path, capsys):
    time = uniform_time()
    path = write_wrdata(tmp_path / "one.dat", time, [signal(time)])
    fails(capsys, path, message="at least 3")


def test_time_backwards(tmp_path, capsys):
    time = uniform_time()
    time[100], time[101] = time[101], time[100]
    path = write_wrdata(tmp_path / "back.dat", time, [signal(time), signal(time)])
    fails(capsys, path, message="time goes backwards")


def test_time_columns_differ(tmp_path, capsys):
    path = two_tone(tmp_path, (), names=["v(out)", "v(in)"])
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[2] = "9.99999999e-01"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines))
    fails(capsys, path, message="time column 3 differs")


def test_window_longer_than_data(tmp_path, capsys):
    fails(capsys, two_tone(tmp_path, ()), periods="6", message="after the last sample")


def test_window_before_data(tmp_path, capsys):
    time = uniform_time() + 0.5e-3
    path = write_wrdata(tmp_path / "late.dat", time, [signal(time), signal(time)])
    fails(capsys, path, start="0.25m", periods="2", message="before the first sample")


def test_too_few_samples(tmp_path, capsys):
    time = uniform_time(points=150)
    path = write_wrdata(tmp_path / "coarse.dat", time, [signal(time), signal(time)])
    fails(capsys, path, message="fewer than 20 samples per period of harmonic 9")


def test_one_coarse_step(tmp_path, capsys):
    time = np.delete(uniform_time(), np.arange(1001, 1004))
    path = write_wrdata(tmp_path / "gap.dat", time, [signal(time), signal(time)])
    fails(capsys, path, message="largest time step")
    figures(capsys, path, start="3m", periods="2")


def test_enough_samples(tmp_path, capsys):
    time = uniform_time(points=180)
    path = write_wrdata(tmp_path / "fine.dat", time, [signal(time), signal(time)])
    figures(capsys, path)


def test_zero_reference(tmp_path, capsys):
    time = uniform_time()
    path = write_wrdata(tmp_path / "flat.dat", time, [signal(time), np.full(time.size, 0.9)])
    fails(capsys, path, message="reference has no component")
    fails(capsys, path, "--out", "2", "--ref", "1", message="output has no component")


def test_grounded_reference(tmp_path, capsys):
    time = uniform_time()
    path = write_wrdata(tmp_path / "zero.dat", time, [signal(time), np.zeros(time.size)])
    fails(capsys, path, message="reference has no component")


def test_unknown_column(tmp_path, capsys):
    path = two_tone(tmp_path, (), names=["v(out)", "v(in)"])
    fails(capsys, path, "--ref", "v(nothing)", message="no single column named")
    fails(capsys, path, "--out", "3", message="vectors 1 to 2")
    fails(capsys, two_tone(tmp_path, (), name="bare.dat"), "--ref", "v(in)",
          message="no usable header")


@pytest.mark.parametrize("option, value", [
    ("--periods", "0"),
    ("--periods", "2.5"),
    ("--f0", "fast"),
    ("--start", "1x3"),
])
def test_bad_arguments(tmp_path, capsys, option, value):
    argv = [str(two_tone(tmp_path, ())), "--f0", "1k", "--start", "1m", "--periods", "4",
            "--nominal-db", "0", option, value]
    with pytest.raises(SystemExit) as stop:
        harmonics.main(argv)
    assert stop.value.code != 0
    assert f"error: argument {option}" in capsys.readouterr().err


# ---------------------------------------------------------------- command line

@pytest.mark.parametrize("text, value", [
    ("1000", 1000.0), ("1k", 1e3), ("10m", 1e-2), ("2.5u", 2.5e-6), ("1meg", 1e6),
    ("3n", 3e-9), ("1e-3", 1e-3), ("4ms", 4e-3), ("-2m", -2e-3),
])
def test_spice_number(text, value):
    assert harmonics.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_module_entry(tmp_path):
    path = two_tone(tmp_path, [(2, 0.01)])
    command = [sys.executable, "-m", "eurygain.harmonics", str(path), "--f0", "1000",
               "--start", "1e-3", "--periods", "4", "--nominal-db", "6.0206"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "thd_db = -40.0000" in done.stdout.splitlines()

    command[3] = str(tmp_path / "absent.dat")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no such file" in done.stderr and done.stdout == ""
