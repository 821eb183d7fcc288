# ============================================================================
# test_tester.py
# Tester procedure and plan against known readings
# ============================================================================

import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from tester import bench, procedure
from tester.procedure import BusResponse, CodeReadings, EdgeReadings, ReadingError, ReadingSet, Record

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tester"
VCM = 1.02
SHIFT = -0.05
PERIOD = 1e-3


# ---------------------------------------------------------------- synthetic readings

def grid(start, periods=procedure.TONE_PERIODS, per_period=64, jitter=0.0, seed=1):
    count = periods * per_period
    times = start + np.arange(count + 1) * PERIOD / per_period
    if jitter:
        moves = np.random.default_rng(seed).uniform(-jitter, jitter, count - 1) * PERIOD / per_period
        times[1:-1] += moves
    return times


def reading_set(gain_err_db=(0.0, 0.0, 0.0, 0.0), outp_v=(0.0,) * 4, outn_v=(0.0,) * 4,
                buffer_gain=1.0, buffer_offset=0.0, tone_buffer_gain=None, drift=0.0,
                skew_deg=0.0, jitter=0.0, amplitude=procedure.TONE_OUTPUT_PEAK_V,
                periods=procedure.TONE_PERIODS, per_period=64, densities=None, seed=0, edge=None):
    """Readings of a channel with known gain errors and offsets through a known buffer.

    densities, {code: (outp, outn)} in V^2/Hz, adds white noise of that
    one-sided density to each tone record at the records' own rate.
    """
    tone_gain = buffer_gain if tone_buffer_gain is None else tone_buffer_gain
    noise = np.random.default_rng(seed)
    rate = per_period / PERIOD

    def atb(values, gain=buffer_gain):
        return gain * values + buffer_offset

    vcm_records = []
    for index, level in enumerate((VCM, VCM + SHIFT)):
        times = grid(0.5 + index * 0.01, periods=1, per_period=20)
        vcm_records.append(Record(times, atb(np.full_like(times, level))))

    codes = []
    for code in procedure.CODES:
        start = 0.1 * (code + 1)
        source = amplitude / 2 ** code
        out = source * 10 ** ((procedure.STEP_DB * code + gain_err_db[code]) / 20)
        dc = {}
        for name, offset in (("outp", outp_v[code]), ("outn", outn_v[code])):
            times = grid(start, periods=1, per_period=10)
            dc[name] = Record(times, atb(VCM + offset + 0 * times))
        tones = {}
        for index, (name, sign, offset, skew) in enumerate(
                (("outp", 1, outp_v[code], skew_deg / 2), ("outn", -1, outn_v[code], -skew_deg / 2))):
            times = grid(start + 0.05 + 0.05 * index, periods=periods, per_period=per_period,
                         jitter=jitter, seed=code + 1)
            phase = 2 * math.pi * times / PERIOD + math.radians(-5 + skew)
            values = VCM + offset + sign * out / 2 * np.sin(phase) + drift * (times - times[0])
            if densities is not None:
                values = values + noise.normal(0.0, math.sqrt(densities[code][index] * rate / 2),
                                               times.size)
            tones[name] = Record(times, atb(values, tone_gain))
        codes.append(CodeReadings(code, dc["outp"], dc["outn"], tones["outp"], tones["outn"], source))
    return ReadingSet((VCM, VCM + SHIFT), tuple(vcm_records), codes, edge=edge)


KNOWN_ERR = (0.12, -0.31, 0.05, -0.2)
KNOWN_OUTP = (0.030, -0.012, 0.041, 0.0)
KNOWN_OUTN = (0.010, 0.025, -0.044, 0.0)


# ---------------------------------------------------------------- known answers

def test_known_readings_give_known_verdict():
    verdict = procedure.evaluate(reading_set(KNOWN_ERR, KNOWN_OUTP, KNOWN_OUTN))
    assert verdict.passed
    for result, err, outp, outn in zip(verdict.codes, KNOWN_ERR, KNOWN_OUTP, KNOWN_OUTN):
        assert result.gain_err_db == pytest.approx(err, abs=1e-6)
        assert result.gain_db == pytest.approx(procedure.STEP_DB * result.code + err, abs=1e-6)
        assert result.outp_v == pytest.approx(outp, abs=1e-9)
        assert result.outn_v == pytest.approx(outn, abs=1e-9)
        assert result.diff_v == pytest.approx(outp - outn, abs=1e-9)
    assert verdict.worst_gain_err_db() == pytest.approx(-0.31, abs=1e-6)
    assert verdict.worst_output_v() == pytest.approx(-0.044, abs=1e-9)
    assert verdict.worst_diff_v() == pytest.approx(0.085, abs=1e-9)


def test_known_failing_readings():
    errors = list(KNOWN_ERR)
    errors[2] = 0.8
    assert not procedure.evaluate(reading_set(tuple(errors))).passed
    outn = list(KNOWN_OUTN)
    outn[1] = -0.15
    assert not procedure.evaluate(reading_set(KNOWN_ERR, KNOWN_OUTP, tuple(outn))).passed


def test_stated_error():
    # Noiseless records: the stated error is the worst corner's noise over the
    # records' own length and level, plus the fixed terms.
    densities = procedure.load_densities()
    verdict = procedure.evaluate(reading_set())
    length = procedure.TONE_PERIODS * PERIOD
    for result in verdict.codes:
        outp, outn = procedure.bus_densities(densities, result.code)
        rough = 20 / math.log(10) * math.sqrt(outp / length + outn / length) / procedure.TONE_OUTPUT_PEAK_V
        assert result.sigma_db == pytest.approx(rough, rel=0.02)
        assert result.stated_error_db == pytest.approx(
            procedure.NOISE_SIGMAS * result.sigma_db + procedure.FIXED_ERROR_DB, rel=1e-12)
        assert procedure.NOISE_SIGMAS * result.sigma_db <= 0.05
    assert verdict.gain_error_db == max(result.stated_error_db for result in verdict.codes)
    assert verdict.least_margin_db() == pytest.approx(0.6, abs=1e-6)
    assert not verdict.marginal() and not verdict.notes

    # Inside the guard band: rejected with a note (0.595 dB passed before the guard band).
    near = procedure.evaluate(reading_set((0.595, 0.0, 0.0, 0.0)))
    assert not near.passed and near.marginal()
    assert len(near.notes) == 1 and "code 0" in near.notes[0] and "guard band" in near.notes[0]


def test_stated_error_at_a_corner():
    densities = {"quiet": {code: (1e-12, 1e-12) for code in procedure.CODES},
                 "loud": {code: (4e-12, 4e-12) for code in procedure.CODES}}
    readings = reading_set()
    quiet = procedure.evaluate(readings, "quiet", densities)
    loud = procedure.evaluate(readings, "loud", densities)
    for low, high in zip(quiet.codes, loud.codes):
        assert high.sigma_db == pytest.approx(2 * low.sigma_db, rel=1e-9)
    assert loud.corner == "loud"
    with pytest.raises(ReadingError, match="no corner nokit_corner"):
        procedure.evaluate(readings, "nokit_corner", densities)


@pytest.mark.parametrize("order", [("quiet", "loud"), ("loud", "quiet")])
def test_worst_corner_in_either_order(order):
    levels = {"quiet": (1e-12, 2e-12), "loud": (3e-12, 1e-12)}
    densities = {name: {code: levels[name] for code in procedure.CODES} for name in order}
    assert procedure.bus_densities(densities, 2) == (3e-12, 1e-12)
    worst = procedure.evaluate(reading_set(), densities=densities)
    loud = procedure.evaluate(reading_set(), "loud", densities)
    assert [result.sigma_db for result in worst.codes] == [result.sigma_db for result in loud.codes]


# ---------------------------------------------------------------- buffer calibration

def test_buffer_gain_and_offset_removed():
    planted = 10 ** (0.05 / 20)
    clean = procedure.evaluate(reading_set(KNOWN_ERR, KNOWN_OUTP, KNOWN_OUTN))
    verdict = procedure.evaluate(reading_set(KNOWN_ERR, KNOWN_OUTP, KNOWN_OUTN,
                                             buffer_gain=planted, buffer_offset=0.007))
    assert verdict.buffer_gain == pytest.approx(planted, rel=1e-9)
    assert verdict.buffer_offset_v == pytest.approx(0.007, abs=1e-9)
    for result, reference in zip(verdict.codes, clean.codes):
        assert result.gain_err_db == pytest.approx(reference.gain_err_db, abs=1e-6)
        assert result.outp_v == pytest.approx(reference.outp_v, abs=1e-9)
        assert result.outn_v == pytest.approx(reference.outn_v, abs=1e-9)


def test_uncalibrated_buffer_error_shows():
    # The tone passes a buffer 0.05 dB high while vcm reads ideal, so the
    # reading moves by exactly the planted error.
    verdict = procedure.evaluate(reading_set(KNOWN_ERR, tone_buffer_gain=10 ** (0.05 / 20)))
    for result, err in zip(verdict.codes, KNOWN_ERR):
        assert result.gain_err_db == pytest.approx(err + 0.05, abs=1e-6)


def test_inverted_calibration_levels():
    readings = reading_set(KNOWN_ERR, KNOWN_OUTP, KNOWN_OUTN, buffer_gain=0.999, buffer_offset=-0.004)
    swapped = replace(readings, vcm_levels=readings.vcm_levels[::-1],
                      vcm_readings=readings.vcm_readings[::-1])
    verdict = procedure.evaluate(swapped)
    assert verdict.buffer_gain == pytest.approx(0.999, rel=1e-9)
    # The outputs are then taken against the shifted level.
    assert verdict.codes[0].outp_v == pytest.approx(KNOWN_OUTP[0] - SHIFT, abs=1e-9)


# ---------------------------------------------------------------- readings the fit must bear

def test_drift_during_tone_is_not_gain():
    verdict = procedure.evaluate(reading_set(KNOWN_ERR, drift=0.5))
    for result, err in zip(verdict.codes, KNOWN_ERR):
        assert result.gain_err_db == pytest.approx(err, abs=1e-6)


def test_uneven_sample_times():
    verdict = procedure.evaluate(reading_set(KNOWN_ERR, jitter=0.4))
    for result, err in zip(verdict.codes, KNOWN_ERR):
        assert result.gain_err_db == pytest.approx(err, abs=1e-6)


def test_outputs_off_antiphase():
    # 10 degrees off antiphase: the phasors still subtract exactly.
    verdict = procedure.evaluate(reading_set(skew_deg=10.0))
    expected = 20 * math.log10(math.cos(math.radians(5)))
    for result in verdict.codes:
        assert result.gain_err_db == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------- readings with the channel's noise

NOISE_SEEDS   = 300
VERDICT_SEEDS = 100


def worst_densities():
    table = procedure.load_densities()
    return {code: procedure.bus_densities(table, code) for code in procedure.CODES}


def test_noise_spread_matches_stated_sigma():
    densities, table = worst_densities(), procedure.load_densities()
    readings = [procedure.evaluate(reading_set(densities=densities, seed=seed), densities=table)
                for seed in range(NOISE_SEEDS)]
    for code in procedure.CODES:
        errors = [verdict.codes[code].gain_err_db for verdict in readings]
        stated = readings[0].codes[code].sigma_db
        spread = float(np.std(errors, ddof=1))
        assert 1 / 1.5 < spread / stated < 1.5, f"code {code}: spread {spread:.5f}, stated {stated:.5f}"
        assert abs(float(np.mean(errors))) < 4 * stated / math.sqrt(NOISE_SEEDS) + 1e-4


@pytest.mark.parametrize("sign", [1, -1])
def test_noisy_verdict_a_tenth_of_a_db_from_the_limit(sign):
    # Every code of the part at once, so each reading judges four codes.
    densities, table = worst_densities(), procedure.load_densities()
    for offset, passes in ((-0.1, True), (0.1, False)):
        errors = (sign * (procedure.GAIN_LIMIT_DB + offset),) * 4
        for seed in range(VERDICT_SEEDS):
            verdict = procedure.evaluate(reading_set(errors, densities=densities, seed=seed),
                                         densities=table)
            by_code = [result.passed() for result in verdict.codes]
            assert by_code == [passes] * 4, f"gain error {errors[0]:+.2f} dB, seed {seed}"
            assert verdict.passed is passes


def test_short_or_small_record_states_more():
    base = procedure.evaluate(reading_set())
    long = procedure.evaluate(reading_set(periods=4 * procedure.TONE_PERIODS))
    small = procedure.evaluate(reading_set(amplitude=procedure.TONE_OUTPUT_PEAK_V / 2))
    for short, longer, smaller in zip(base.codes, long.codes, small.codes):
        assert short.sigma_db == pytest.approx(2 * longer.sigma_db, rel=0.03)
        assert smaller.sigma_db == pytest.approx(2 * short.sigma_db, rel=1e-6)
        assert longer.stated_error_db < short.stated_error_db < smaller.stated_error_db


def test_shorter_tone_than_the_procedure_fails():
    with pytest.raises(ReadingError, match="periods"):
        procedure.evaluate(reading_set(periods=procedure.TONE_PERIODS - 1))


# ---------------------------------------------------------------- density table

def test_committed_density_table():
    table = procedure.load_densities()
    assert set(table) == {"tt", "ss_cold", "ff_hot", "ss_hot_1v62"}
    text = procedure.DENSITY_TABLE.read_text()
    assert "make bus_noise" in text and "extracted by Magic" in text
    for corner in table.values():
        for outp, outn in corner.values():
            # 0.3 to 30 uV/sqrt(Hz) on each output
            assert 1e-13 < outp < 1e-9 and 1e-13 < outn < 1e-9


def density_text(corner="tt", outp="[3000.0, 3200.0, 3500.0, 4100.0]", buffer="150.0", unit="nV/sqrt(Hz)"):
    return (f'unit = "{unit}"\ncodes = [0, 1, 2, 3]\n[corner.{corner}]\n'
            f"outp_nv = {outp}\noutn_nv = [3000.0, 3200.0, 3500.0, 4100.0]\n"
            f"tbuf_outp_nv = {buffer}\ntbuf_outn_nv = 150.0\n")


def test_density_table_adds_buffer(tmp_path):
    path = tmp_path / "densities.toml"
    path.write_text(density_text())
    outp, outn = procedure.load_densities(path)["tt"][3]
    assert outp == pytest.approx((4100e-9) ** 2 + (150e-9) ** 2, rel=1e-12)
    assert outn == pytest.approx(outp, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (density_text(outp="[3000.0, 3200.0, 3500.0]"), "one density a code"),
    (density_text(outp="[3000.0, -3200.0, 3500.0, 4100.0]"), "not a positive density"),
    (density_text(outp='[3000.0, "3200", 3500.0, 4100.0]'), "not a positive density"),
    (density_text(buffer="nan"), "not a positive density"),
    (density_text(unit="uV/sqrt(Hz)"), "unit"),
    ('unit = "nV/sqrt(Hz)"\ncodes = [0, 1, 2, 3]\n', "no corner"),
    ("unit = [", "not a TOML table"),
])
def test_garbled_density_table_fails(tmp_path, text, message):
    path = tmp_path / "densities.toml"
    path.write_text(text)
    with pytest.raises(ReadingError, match=message):
        procedure.load_densities(path)


def test_missing_density_table_fails(tmp_path):
    with pytest.raises(ReadingError, match="no such density table"):
        procedure.load_densities(tmp_path / "absent.toml")


# ---------------------------------------------------------------- limits from both sides

# Inside the guard band a part fails: 0.599 dB passed before the guard band.
@pytest.mark.parametrize("edge, step, passes, guarded", [
    ("guard", -0.001, True, False), ("guard", 0.001, False, True),
    ("limit", -0.001, False, True), ("limit", 0.001, False, False)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("code", [0, 3])
def test_gain_limit_both_sides(edge, step, passes, guarded, sign, code):
    stated = procedure.evaluate(reading_set()).codes[code].stated_error_db
    magnitude = procedure.GAIN_LIMIT_DB - (stated if edge == "guard" else 0.0) + step
    errors = [0.0] * 4
    errors[code] = sign * magnitude
    verdict = procedure.evaluate(reading_set(tuple(errors), buffer_gain=0.994, buffer_offset=0.003))
    assert verdict.codes[code].stated_error_db == pytest.approx(stated, rel=1e-6)
    assert verdict.passed is passes
    assert verdict.marginal() is guarded and bool(verdict.notes) is guarded


@pytest.mark.parametrize("value, passes", [
    (0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
@pytest.mark.parametrize("output", ["outp", "outn"])
def test_output_limit_both_sides(value, passes, output):
    offsets = [0.0] * 4
    offsets[1] = value
    kwargs = {f"{output}_v": tuple(offsets)}
    readings = reading_set(buffer_gain=1.006, buffer_offset=-0.002, **kwargs)
    assert procedure.evaluate(readings).passed is passes


@pytest.mark.parametrize("outp, outn, passes", [
    (0.0499, -0.05, True), (0.0501, -0.05, False), (-0.0499, 0.05, True), (-0.0501, 0.05, False)])
def test_diff_limit_both_sides(outp, outn, passes):
    readings = reading_set(outp_v=(0.0, 0.0, outp, 0.0), outn_v=(0.0, 0.0, outn, 0.0),
                           buffer_gain=0.997, buffer_offset=0.005)
    verdict = procedure.evaluate(readings)
    assert verdict.codes[2].diff_v == pytest.approx(outp - outn, abs=1e-9)
    assert verdict.passed is passes


@pytest.mark.parametrize("values", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_keeps_sign_in_either_order(values):
    assert procedure.worst(list(values)) == -0.3


# ---------------------------------------------------------------- missing and garbled readings

def broken_tone(readings, **changes):
    codes = list(readings.codes)
    codes[1] = replace(codes[1], **changes)
    return replace(readings, codes=codes)


def test_missing_code_fails():
    readings = reading_set()
    with pytest.raises(ReadingError, match="codes"):
        procedure.evaluate(replace(readings, codes=readings.codes[:3]))
    doubled = readings.codes[:3] + [replace(readings.codes[0])]
    with pytest.raises(ReadingError, match="codes"):
        procedure.evaluate(replace(readings, codes=doubled))


def test_missing_record_fails():
    with pytest.raises(ReadingError, match="no record"):
        procedure.evaluate(broken_tone(reading_set(), outn_tone=None))


@pytest.mark.parametrize("garble, message", [
    (lambda r: Record(r.time, np.where(np.arange(r.time.size) == 7, np.nan, r.value)), "not finite"),
    (lambda r: Record(r.time[::-1], r.value), "do not rise"),
    (lambda r: Record(r.time[:-10], r.value[:-10]), "periods"),
    (lambda r: Record(r.time[::16], r.value[::16]), "samples over"),
    (lambda r: Record(r.time, r.value[:-1]), "shape"),
    (lambda r: Record(r.time[:1], r.value[:1]), "1 samples"),
])
def test_garbled_tone_fails(garble, message):
    readings = reading_set()
    with pytest.raises(ReadingError, match=message):
        procedure.evaluate(broken_tone(readings, outp_tone=garble(readings.codes[1].outp_tone)))


def test_no_tone_fails():
    readings = reading_set()
    flat = readings.codes[1].outp_tone
    codes = list(readings.codes)
    codes[1] = replace(codes[1], outp_tone=Record(flat.time, np.full_like(flat.value, VCM)),
                       outn_tone=Record(flat.time, np.full_like(flat.value, VCM)))
    with pytest.raises(ReadingError, match="no tone"):
        procedure.evaluate(replace(readings, codes=codes))


@pytest.mark.parametrize("amplitude", [0.0, -0.01, math.nan, "0.01", None])
def test_bad_input_amplitude_fails(amplitude):
    with pytest.raises(ReadingError, match="input amplitude"):
        procedure.evaluate(broken_tone(reading_set(), input_amplitude=amplitude))


def test_bad_calibration_fails():
    readings = reading_set()
    with pytest.raises(ReadingError, match="too close"):
        procedure.evaluate(replace(readings, vcm_levels=(VCM, VCM + 0.001)))
    stuck = tuple(Record(record.time, np.zeros_like(record.value)) for record in readings.vcm_readings)
    with pytest.raises(ReadingError, match="buffer gain"):
        procedure.evaluate(replace(readings, vcm_readings=stuck))
    with pytest.raises(ReadingError, match="exactly two"):
        procedure.evaluate(replace(readings, vcm_levels=(VCM,), vcm_readings=readings.vcm_readings[:1]))
    with pytest.raises(ReadingError, match="not a number"):
        procedure.evaluate(replace(readings, vcm_levels=(VCM, "1.07")))


# ---------------------------------------------------------------- lowpass trim

TRIM_CASE = CASES / "trim_design.toml"
FLAT_BUS = BusResponse(1000.0, 10000.0, {"flat": (0.0, 0.0)})
LOW_HZ, HIGH_HZ = 1000.0, 10000.0


def two_pole_gain(frequency, output_pole, pole_ratio):
    gain_stage_pole = pole_ratio * output_pole
    return 1 / math.sqrt((1 + (frequency / output_pole) ** 2) * (1 + (frequency / gain_stage_pole) ** 2))


def two_pole_edge(output_pole, pole_ratio):
    level = two_pole_gain(LOW_HZ, output_pole, pole_ratio) / math.sqrt(2)
    return brentq(lambda f: two_pole_gain(f, output_pole, pole_ratio) - level, LOW_HZ, 1e8, xtol=1e-9)


def two_pole_ratio(edge_hz, pole_ratio):
    """10 kHz over 1 kHz of the two-pole lowpass whose edge is edge_hz."""
    pole = brentq(lambda p: two_pole_edge(p, pole_ratio) - edge_hz, 1.0, 1e8, xtol=1e-9)
    return two_pole_gain(HIGH_HZ, pole, pole_ratio) / two_pole_gain(LOW_HZ, pole, pole_ratio)


def two_pole_edge_of(ratio, pole_ratio):
    """Edge of the two-pole lowpass whose 10 kHz over 1 kHz is ratio."""
    def miss(pole):
        return two_pole_gain(HIGH_HZ, pole, pole_ratio) / two_pole_gain(LOW_HZ, pole, pole_ratio) - ratio
    return two_pole_edge(brentq(miss, 10.0, 1e8, xtol=1e-9), pole_ratio)


def trim_case():
    return procedure.load_trim_table(TRIM_CASE)


def edge_readings(edge_hz=None, ratio=None, bus_db=0.0, buffer_gain=1.0, buffer_offset=0.0,
                  amplitude=procedure.TONE_OUTPUT_PEAK_V, low_periods=5, high_periods=50,
                  density=None, seed=0):
    """Tones at 1 and 10 kHz on each output of a channel with a known edge, through a known buffer.

    bus_db is added to the 10 kHz tone as the bus would add it, and density,
    (outp, outn) in V^2/Hz, adds white noise to every record.
    """
    if ratio is None:
        ratio = two_pole_ratio(edge_hz, trim_case().pole_ratio)
    noise = np.random.default_rng(seed)
    records = {}
    for name, frequency, level, periods, per_period, lag in (
            ("low", LOW_HZ, amplitude, low_periods, 64, -5.0),
            ("high", HIGH_HZ, amplitude * ratio * 10 ** (bus_db / 20), high_periods, 32, -60.0)):
        rate = per_period * frequency
        for index, (output, sign) in enumerate((("outp", 1), ("outn", -1))):
            start = 1.0 + 0.01 * len(records)
            times = start + np.arange(periods * per_period + 1) / rate
            values = VCM + sign * level / 2 * np.sin(2 * math.pi * frequency * times + math.radians(lag))
            if density is not None:
                values = values + noise.normal(0.0, math.sqrt(density[index] * rate / 2), times.size)
            records[f"{output}_{name}"] = Record(times, buffer_gain * values + buffer_offset)
    return EdgeReadings(0, **records)


def trim(edge, bus=FLAT_BUS, table=None, densities=None, corner=None, buffer_gain=1.0):
    return procedure.trim_step(edge, buffer_gain, table or trim_case(), bus,
                               densities or procedure.load_densities(), corner)


# Expected codes by hand from the design table's edge factors. At 10351.6 Hz
# code -1 would give 9654.7 Hz and code 0 leaves 10351.6 Hz: nearer in log
# terms, farther in hertz.
@pytest.mark.parametrize("edge_hz, code", [
    (10280.0, 0), (13000.0, -3), (11000.0, -1), (9000.0, 2), (8800.0, 3), (15000.0, -4),
    (10351.6, 0)])
def test_known_edge_gives_known_code(edge_hz, code):
    table = trim_case()
    result = trim(edge_readings(edge_hz))
    assert result.untrimmed_hz == pytest.approx(edge_hz, rel=1e-4)
    assert result.trim == code
    assert result.trimmed_hz == pytest.approx(edge_hz * table.edge_hz[code] / table.edge_hz[0], rel=1e-4)
    assert result.passed() and not result.reason


@pytest.mark.parametrize("low, high", [(9200.0, 12600.0), (12600.0, 9200.0)])
def test_high_edge_trims_down_and_low_edge_up(low, high):
    first, second = (trim(edge_readings(value)) for value in (low, high))
    lower, higher = (first, second) if low < high else (second, first)
    assert lower.trim > 0 > higher.trim
    assert lower.untrimmed_hz < higher.untrimmed_hz
    for result in (first, second):
        assert abs(math.log(result.trimmed_hz / procedure.EDGE_TARGET_HZ)) < 0.05


def test_lp_trim_field():
    result = trim(edge_readings(10280.0))
    assert [replace(result, trim=code).field() for code in (-4, -1, 0, 3)] == [0b100, 0b111, 0b000, 0b011]


def test_buffer_scale_and_offset_drop_out():
    plain = trim(edge_readings(11000.0))
    scaled = trim(edge_readings(11000.0, buffer_gain=0.95, buffer_offset=0.01), buffer_gain=0.95)
    assert scaled.untrimmed_hz == pytest.approx(plain.untrimmed_hz, rel=1e-9)
    assert scaled.sigma == pytest.approx(plain.sigma, rel=1e-6)


@pytest.mark.parametrize("planted", [0.2, -0.2])
def test_bus_response_taken_out(planted):
    # The bus adds planted dB at 10 kHz: a table that holds it gives the
    # true edge, a flat one reads the edge off in the planted direction.
    bus = BusResponse(1000.0, 10000.0, {"planted": (planted, planted)})
    readings = edge_readings(10500.0, bus_db=planted)
    corrected = trim(readings, bus=bus)
    uncorrected = trim(readings)
    assert corrected.untrimmed_hz == pytest.approx(10500.0, rel=1e-4)
    assert corrected.bus_db == pytest.approx(planted)
    assert corrected.ratio_read == pytest.approx(corrected.ratio * 10 ** (planted / 20), rel=1e-12)
    assert math.copysign(1, uncorrected.untrimmed_hz - 10500.0) == math.copysign(1, planted)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_bus_correction_over_corners_in_either_order(order):
    ranges = {"slow": (-0.1, 0.0), "fast": (0.05, 0.2)}
    bus = BusResponse(1000.0, 10000.0, {name: ranges[name] for name in order})
    assert procedure.bus_correction(bus) == pytest.approx((0.05, 0.15))
    assert procedure.bus_correction(bus, "slow") == pytest.approx((-0.05, 0.05))
    with pytest.raises(ReadingError, match="no corner nokit_corner"):
        procedure.bus_correction(bus, "nokit_corner")


def test_committed_tables():
    table = procedure.load_trim_table()
    assert sorted(table.edge_hz) == list(procedure.TRIM_CODES)
    assert table.gain_code in procedure.CODES and table.source
    assert abs(table.correction - 1) <= procedure.SHAPE_LIMIT
    # at tt every lower setting sits inside its window untrimmed
    assert sorted(table.lp_edge_hz) == list(procedure.LOWER_SETTINGS)
    for lp in procedure.LOWER_SETTINGS:
        assert procedure.SETTING_WINDOW[0] < table.setting_ratio(lp) < procedure.SETTING_WINDOW[1]
    bus = procedure.load_bus_response()
    assert set(bus.corners) == {"tt", "ss_cold", "ff_hot", "ss_hot_1v62"}
    for least, most in bus.corners.values():
        # the buffer's input lowers the output pole it reads by a few hundredths of a dB
        assert -0.1 < least <= most < 0.0


def test_design_table_follows_the_design_equations():
    # Gain-stage pole fixed at 16 kHz, output pole K/8 of the one that puts
    # the edge at 10.28 kHz with trim 0
    table = trim_case()
    reset = brentq(lambda pole: two_pole_edge(pole, 16e3 / pole) - 10280.0, 5e3, 5e4, xtol=1e-6)
    assert table.pole_ratio == pytest.approx(16e3 / reset, rel=1e-5)
    for code in procedure.TRIM_CODES:
        pole = reset * table.units[code] / 8
        assert table.edge_hz[code] == pytest.approx(two_pole_edge(pole, 16e3 / pole), abs=0.06)
        ratio = two_pole_gain(HIGH_HZ, pole, 16e3 / pole) / two_pole_gain(LOW_HZ, pole, 16e3 / pole)
        assert table.ratio[code] == pytest.approx(ratio, abs=6e-6)
    assert table.correction == pytest.approx(1.0, abs=1e-4)


# ---------------------------------------------------------------- trim verdict at the window

@pytest.mark.parametrize("edge_hz, code, message", [
    (20000.0, -4, "outside 8000 to 12500 Hz"), (6000.0, 3, "outside 8000 to 12500 Hz")])
def test_edge_beyond_the_trim_fails(edge_hz, code, message):
    result = trim(edge_readings(edge_hz))
    assert not result.passed() and message in result.reason and f"{code:+d}" in result.reason
    assert result.trim == code


def test_edge_beyond_the_shape_fails():
    result = trim(edge_readings(ratio=1.1))
    assert result.untrimmed_hz == math.inf and result.trim == -4
    assert not result.passed() and "beyond the two-pole shape's reach" in result.reason


@pytest.mark.parametrize("end", ["high", "low"])
@pytest.mark.parametrize("place, passes, word", [
    ("inside", True, ""), ("guard", False, "guard"), ("outside", False, "outside")])
def test_trim_window_both_ends(end, place, passes, word):
    table = trim_case()
    code, limit, sign = (-4, 12500.0, 1) if end == "high" else (3, 8000.0, -1)
    # The stated error grows with the edge, so it is taken at the limit.
    stated = trim(edge_readings(limit / table.factor(code))).stated_error
    trimmed = {"inside": limit * (1 - sign * stated * 1.2),
               "guard": limit * (1 - sign * stated * 0.5),
               "outside": limit * (1 + sign * 0.002)}[place]
    result = trim(edge_readings(trimmed / table.factor(code)))
    assert result.trim == code
    assert result.passed() is passes
    if word == "guard":
        assert "within its stated error" in result.reason
    elif word:
        assert word in result.reason


# ---------------------------------------------------------------- lower settings' code

# Each expected code by hand: 8/s units rounded in log terms. At s = 1.25
# 6.4 units lie 0.065 from 6 and 0.090 from 7 in ln, so -2 although the
# lp 0 code at 12850 Hz is -3.
@pytest.mark.parametrize("scale, code", [
    (1.0, 0), (1.25, -2), (1 / 0.72, -2), (1.6, -3), (2.5, -4), (math.inf, -4),
    (0.8, 2), (0.9, 1), (0.7, 3), (0.5, 3), (0.0, 3)])
def test_known_scale_gives_known_low_code(scale, code):
    assert procedure.best_low_trim(scale, trim_case()) == code


@pytest.mark.parametrize("pair", [(1.3, 0.77), (0.77, 1.3)])
def test_high_scale_trims_down_and_low_scale_up(pair):
    found = {scale: procedure.best_low_trim(scale, trim_case()) for scale in pair}
    assert found[1.3] < 0 < found[0.77]
    for scale, code in found.items():
        assert abs(math.log(scale * (8 + code) / 8)) < math.log(9 / 8) / 2 + 1e-12


# A scale between two unit counts in log terms is a tie: sqrt(8/7) lies as
# far above 1 as 7/8 of it lies below.
@pytest.mark.parametrize("scale, code", [
    (math.sqrt(8 / 7), 0), (math.sqrt(8 / 9), 0), (8 / math.sqrt(42), -1), (8 / math.sqrt(110), 2),
    (8 / math.sqrt(20), -3)])
def test_low_code_tie_goes_to_the_smaller_code(scale, code):
    table = trim_case()
    distances = sorted(abs(math.log(scale * table.output_factor(t))) for t in procedure.TRIM_CODES)
    assert distances[1] - distances[0] < 1e-12
    assert procedure.best_low_trim(scale, table) == code


def test_lower_settings_predicted_from_the_scale():
    # s = 1.25: the lp 0 code is -3 and the lower settings' -2, so every
    # lower edge is 1.25 x 6/8 of the table's.
    table = trim_case()
    result = trim(edge_readings(1.25 * 10280.0))
    assert result.scale == pytest.approx(1.25, rel=1e-4)
    assert (result.trim, result.trim_low) == (-3, -2)
    assert result.low_factor == pytest.approx(1.25 * 6 / 8, rel=1e-4)
    assert result.low_edge_hz == pytest.approx((4350.0, 2390.6, 1284.4), rel=1e-4)
    assert result.low_field() == 0b110
    assert result.passed() and result.low_passed() and not result.low_reason
    low = trim(edge_readings(0.8 * 10280.0))
    assert (low.trim, low.trim_low) == (3, 2)
    assert low.low_edge_hz == pytest.approx(tuple(table.lp_edge_hz[lp] for lp in (1, 2, 3)), rel=1e-4)


def with_settings(**edges):
    table = trim_case()
    return replace(table, lp_edge_hz={**table.lp_edge_hz, **{int(key[2:]): value for key, value in edges.items()}})


@pytest.mark.parametrize("end", ["high", "low"])
@pytest.mark.parametrize("place, passes, word", [
    ("inside", True, ""), ("guard", False, "within its stated error"), ("outside", False, "outside")])
def test_lower_setting_window_both_ends(end, place, passes, word):
    # The lp 0 edge stays at 10.28 kHz, trim 0, and passes. A table edge
    # put at each place against the window fails the lower settings alone.
    stated = trim(edge_readings(10280.0)).stated_error
    lp, limit, sign = (3, 1562.5, 1) if end == "high" else (1, 4000.0, -1)
    edge = {"inside": limit * (1 - sign * stated * 1.2), "guard": limit * (1 - sign * stated * 0.5),
            "outside": limit * (1 + sign * 0.002)}[place]
    result = trim(edge_readings(10280.0), table=with_settings(**{f"lp{lp}": edge}))
    assert (result.trim, result.trim_low) == (0, 0) and result.passed()
    assert result.low_passed() is passes
    if word:
        assert f"lp {lp} edge" in result.low_reason and word in result.low_reason


def test_part_beyond_the_lower_settings_reach_fails():
    part = procedure.evaluate_part(reading_set(KNOWN_ERR, edge=edge_readings(10280.0)),
                                   trims=with_settings(lp3=1600.0, lp1=3900.0), bus=FLAT_BUS)
    assert part.gains.passed and part.trim.passed() and not part.passed
    assert part.notes == [f"lowpass trim, lower settings: {part.trim.low_reason}"]
    assert "lp 1 edge 3900 Hz at trim code +0, outside 4000 to 6250 Hz" in part.trim.low_reason
    assert "lp 3 edge 1600 Hz at trim code +0, outside 1000 to 1562.5 Hz" in part.trim.low_reason
    assert "lp 2" not in part.trim.low_reason


def test_edge_beyond_the_shape_fails_the_lower_settings():
    result = trim(edge_readings(ratio=1.1))
    assert result.scale == math.inf and result.trim_low == -4
    assert not result.low_passed() and "beyond the trim's reach" in result.low_reason


# ---------------------------------------------------------------- stated edge error

def test_stated_edge_error():
    densities = procedure.load_densities()
    outp, outn = procedure.bus_densities(densities, 0)
    table = trim_case()
    edge_hz = 10500.0
    ratio = two_pole_ratio(edge_hz, table.pole_ratio)
    # Relative spread of each amplitude over its own record, about sqrt(S/T) a quadrature
    low = math.sqrt((outp + outn) / 5e-3) / procedure.TONE_OUTPUT_PEAK_V
    high = math.sqrt((outp + outn) / 5e-3) / (procedure.TONE_OUTPUT_PEAK_V * ratio)
    step = 1e-3
    slope = math.log(two_pole_edge_of(ratio * math.exp(step), table.pole_ratio)
                     / two_pole_edge_of(ratio * math.exp(-step), table.pole_ratio)) / (2 * step)
    rough = slope * math.hypot(low, high)

    bus = BusResponse(1000.0, 10000.0, {"wide": (-0.04, 0.0)})
    result = trim(edge_readings(edge_hz, bus_db=-0.02), bus=bus)
    assert result.sigma == pytest.approx(rough, rel=0.03)
    assert result.stated_error == pytest.approx(
        procedure.NOISE_SIGMAS * result.sigma + slope * 0.02 * math.log(10) / 20 + procedure.SHAPE_ERROR,
        rel=1e-3)
    assert 1.5 < slope < 2.2


def test_longer_tone_states_less():
    short = trim(edge_readings(10500.0))
    long = trim(edge_readings(10500.0, low_periods=20, high_periods=200))
    assert short.sigma == pytest.approx(2 * long.sigma, rel=0.03)
    quiet = {"quiet": {code: (1e-12, 1e-12) for code in procedure.CODES}}
    loud = {"loud": {code: (4e-12, 4e-12) for code in procedure.CODES}}
    bus = BusResponse(1000.0, 10000.0, {"quiet": (0.0, 0.0), "loud": (0.0, 0.0)})
    readings = edge_readings(10500.0)
    assert trim(readings, bus, densities=loud, corner="loud").sigma == pytest.approx(
        2 * trim(readings, bus, densities=quiet, corner="quiet").sigma, rel=1e-9)


EDGE_SEEDS = 300


def test_noisy_edge_spread_matches_stated_sigma():
    densities = procedure.load_densities()
    worst = procedure.bus_densities(densities, 0)
    results = [trim(edge_readings(10280.0, density=worst, seed=seed), densities=densities)
               for seed in range(EDGE_SEEDS)]
    errors = [math.log(result.untrimmed_hz / 10280.0) for result in results]
    stated = results[0].sigma
    spread = float(np.std(errors, ddof=1))
    assert 1 / 1.5 < spread / stated < 1.5, f"spread {spread:.5f}, stated {stated:.5f}"
    assert abs(float(np.mean(errors))) < 4 * stated / math.sqrt(EDGE_SEEDS)
    assert {result.trim for result in results} == {0}


@pytest.mark.parametrize("end", ["high", "low"])
def test_noisy_trim_verdict_near_the_window(end):
    densities = procedure.load_densities()
    worst = procedure.bus_densities(densities, 0)
    table = trim_case()
    code, limit, sign = (-4, 12500.0, 1) if end == "high" else (3, 8000.0, -1)
    at_limit = trim(edge_readings(limit / table.factor(code)))
    stated, step = at_limit.stated_error, 5 * at_limit.sigma
    for offset, passes in ((-step, True), (step, False)):
        trimmed = limit * (1 + sign * offset) * (1 - sign * stated)
        for seed in range(30):
            result = trim(edge_readings(trimmed / table.factor(code), density=worst, seed=seed),
                          densities=densities)
            assert result.passed() is passes, f"{end} end, offset {offset:+.2f}, seed {seed}"


# ---------------------------------------------------------------- missing and garbled edge readings

def test_part_without_edge_readings_fails():
    with pytest.raises(ReadingError, match="no edge readings"):
        procedure.evaluate_part(reading_set(), trims=trim_case(), bus=FLAT_BUS)


def test_part_verdict_joins_both_steps():
    part = procedure.evaluate_part(reading_set(KNOWN_ERR, edge=edge_readings(9000.0)),
                                   trims=trim_case(), bus=FLAT_BUS)
    assert part.passed and part.trim.trim == 2 and part.gains.passed
    failing = procedure.evaluate_part(reading_set(KNOWN_ERR, edge=edge_readings(20000.0)),
                                      trims=trim_case(), bus=FLAT_BUS)
    assert failing.gains.passed and not failing.passed
    assert len(failing.notes) == 1 and failing.notes[0].startswith("lowpass trim: edge")
    gain_fails = procedure.evaluate_part(reading_set((0.8, 0, 0, 0), edge=edge_readings(9000.0)),
                                         trims=trim_case(), bus=FLAT_BUS)
    assert gain_fails.trim.passed() and not gain_fails.passed


def edge_with(**changes):
    return replace(edge_readings(10280.0), **changes)


@pytest.mark.parametrize("changes, message", [
    (lambda e: {"outp_high": Record(e.outp_high.time, np.where(np.arange(e.outp_high.time.size) == 9,
                                                                np.nan, e.outp_high.value))}, "not finite"),
    (lambda e: {"outn_low": None}, "no record"),
    (lambda e: {"outp_high": Record(e.outp_high.time[:-7], e.outp_high.value[:-7])}, "periods"),
    (lambda e: {"outp_low": Record(e.outp_low.time, np.full_like(e.outp_low.value, VCM)),
                "outn_low": Record(e.outn_low.time, np.full_like(e.outn_low.value, VCM))},
     "outside 0.2 to 1.2"),
    (lambda e: {"outp_high": Record(e.outp_high.time, np.full_like(e.outp_high.value, VCM)),
                "outn_high": Record(e.outn_high.time, np.full_like(e.outn_high.value, VCM))},
     "outside 0.2 to 1.2"),
    (lambda e: {"high_hz": 5000.0}, "trim table's at 10000 Hz"),
    (lambda e: {"low_hz": math.nan}, "not a positive number"),
    (lambda e: {"high_origin": "0"}, "tone origin"),
    (lambda e: {"code": 1}, "gain code 1"),
    (lambda e: {"code": True}, "gain code True"),
])
def test_garbled_edge_reading_fails(changes, message):
    readings = edge_readings(10280.0)
    with pytest.raises(ReadingError, match=message):
        trim(replace(readings, **changes(readings)))


@pytest.mark.parametrize("ratio", [1.25, 0.15])
def test_ratio_outside_reading_range_fails(ratio):
    with pytest.raises(ReadingError, match="outside 0.2 to 1.2"):
        trim(edge_readings(ratio=ratio))


def test_bus_and_table_frequencies_must_agree():
    with pytest.raises(ReadingError, match="bus response is at 1000 and 20000 Hz"):
        trim(edge_readings(10280.0), bus=BusResponse(1000.0, 20000.0, {"flat": (0.0, 0.0)}))


def table_text(**changes):
    entries = {
        "source": '"design equations"', "lp": "0", "gain_code": "0", "low_hz": "1000.0",
        "high_hz": "10000.0", "pole_ratio": "1.01692",
        "codes": "[-4, -3, -2, -1, 0, 1, 2, 3]", "units": "[4, 5, 6, 7, 8, 9, 10, 11]",
        "edge_hz": "[6735.7, 7840.8, 8782.9, 9588.4, 10280.0, 10876.8, 11394.2, 11844.8]",
        "ratio": "[0.52956, 0.59881, 0.65053, 0.68925, 0.71852, 0.74094, 0.75835, 0.77207]",
        "settings": "[1, 2, 3]", "nominal_hz": "[5000.0, 2500.0, 1250.0]",
        "lp_edge_hz": "[4640.0, 2550.0, 1370.0]"}
    entries.update(changes)
    return "".join(f"{key} = {value}\n" for key, value in entries.items() if value is not None)


def test_trim_table_text_matches_the_case(tmp_path):
    path = tmp_path / "trim.toml"
    path.write_text(table_text())
    assert procedure.load_trim_table(path) == replace(trim_case(), source="design equations")


@pytest.mark.parametrize("changes, message", [
    ({"codes": "[-3, -2, -1, 0, 1, 2, 3]"}, "needs codes"),
    ({"edge_hz": "[7840.8, 8782.9, 9588.4, 10280.0, 10876.8, 11394.2, 11844.8]"}, "one entry for each"),
    ({"ratio": "[0.52956, 0.59881, 0.65053, 0.68925, 0.71852, 0.74094, 0.75835]"}, "one entry for each"),
    ({"units": "[4, 5, 6, 7, 8, 9, 10, 12]"}, "the trim field gives"),
    ({"edge_hz": "[6735.7, 7840.8, 8782.9, 9588.4, 10280.0, 10876.8, 11844.8, 11394.2]"}, "does not rise"),
    ({"ratio": "[0.52956, 0.59881, 0.65053, 0.68925, 0.71852, 0.74094, 0.75835, nan]"}, "not a positive"),
    ({"ratio": "[0.52956, 0.59881, 0.65053, 0.68925, 0.71852, 0.74094, 0.75835, 1.02]"}, "not below 1"),
    ({"edge_hz": "[6735.7, 7840.8, 8782.9, 9588.4, 10800.0, 10876.8, 11394.2, 11844.8]"}, "two-pole shape"),
    ({"pole_ratio": "-1.0"}, "pole_ratio"),
    ({"source": None}, "names no source"),
    ({"lp": "1"}, "lp = 1"),
    ({"gain_code": "4"}, "gain_code 4"),
    ({"high_hz": "900.0"}, "not above low_hz"),
    ({"settings": None}, "needs settings"),
    ({"settings": "[3, 2, 1]"}, "needs settings"),
    ({"nominal_hz": "[5000.0, 2500.0]"}, "nominal_hz needs one entry"),
    ({"nominal_hz": "[5000.0, 2500.0, 1000.0]"}, "the setting's is 1250 Hz"),
    ({"lp_edge_hz": None}, "lp_edge_hz needs one entry"),
    ({"lp_edge_hz": "[4640.0, 2.55, 1370.0]"}, "not within a factor 2"),
    ({"lp_edge_hz": '[4640.0, "2550", 1370.0]'}, "not a positive number"),
    ({"lp_edge_hz": "[4640.0, 2550.0, -1370.0]"}, "not a positive number"),
])
def test_garbled_trim_table_fails(tmp_path, changes, message):
    path = tmp_path / "trim.toml"
    path.write_text(table_text(**changes))
    with pytest.raises(ReadingError, match=message):
        procedure.load_trim_table(path)


def test_missing_or_unreadable_trim_table_fails(tmp_path):
    with pytest.raises(ReadingError, match="no such trim table"):
        procedure.load_trim_table(tmp_path / "absent.toml")
    path = tmp_path / "trim.toml"
    path.write_text("codes = [")
    with pytest.raises(ReadingError, match="not a TOML table"):
        procedure.load_trim_table(path)


def bus_text(buffer="[0.0005, 0.0015]", load="[-0.029, -0.028]", unit="dB", corner="tt"):
    lines = [f'unit = "{unit}"', "low_hz = 1000.0", "high_hz = 10000.0"]
    if corner:
        lines += [f"[corner.{corner}]", f"buffer_db = {buffer}", f"load_db = {load}"]
    return "\n".join(lines) + "\n"


def test_bus_table_adds_buffer_and_load(tmp_path):
    path = tmp_path / "bus.toml"
    path.write_text(bus_text())
    assert procedure.load_bus_response(path).corners["tt"] == pytest.approx((-0.0285, -0.0265))


@pytest.mark.parametrize("text, message", [
    (bus_text(buffer="[0.0015, 0.0005]"), "is not a range"),
    (bus_text(load="[-0.029]"), "least and most"),
    (bus_text(load="[-0.8, -0.7]"), "is not a range"),
    (bus_text(buffer='["0.0", 0.001]'), "not a number"),
    (bus_text(unit="V"), "unit dB"),
    (bus_text(corner=None), "no corner"),
    ("unit = [", "not a TOML table"),
])
def test_garbled_bus_table_fails(tmp_path, text, message):
    path = tmp_path / "bus.toml"
    path.write_text(text)
    with pytest.raises(ReadingError, match=message):
        procedure.load_bus_response(path)


def test_missing_bus_table_fails(tmp_path):
    with pytest.raises(ReadingError, match="no such bus response table"):
        procedure.load_bus_response(tmp_path / "absent.toml")


def test_trim_corner_must_be_in_both_tables():
    densities = {"tt": {code: (1e-11, 1e-11) for code in procedure.CODES}}
    with pytest.raises(ReadingError, match="bus response table has no corner tt"):
        trim(edge_readings(10280.0), densities=densities, corner="tt")


# ---------------------------------------------------------------- files and command line

def test_file_round_trip(tmp_path):
    readings = reading_set(KNOWN_ERR, KNOWN_OUTP, KNOWN_OUTN, buffer_gain=1.003, buffer_offset=0.002)
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(procedure.to_dict(readings)))
    verdict = procedure.evaluate(procedure.load(path))
    assert [result.gain_err_db for result in verdict.codes] == pytest.approx(list(KNOWN_ERR), abs=1e-6)
    assert "edge" not in json.loads(path.read_text())


def test_file_round_trip_with_edge(tmp_path):
    readings = reading_set(KNOWN_ERR, edge=replace(edge_readings(11000.0), high_origin=2e-5))
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(procedure.to_dict(readings)))
    loaded = procedure.load(path)
    assert loaded.edge.high_origin == 2e-5
    direct = procedure.evaluate_part(readings, trims=trim_case(), bus=FLAT_BUS)
    again = procedure.evaluate_part(loaded, trims=trim_case(), bus=FLAT_BUS)
    assert again.trim == direct.trim


def run_cli(path, *options):
    return subprocess.run([sys.executable, "-m", "tester.procedure", str(path), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_verdict(tmp_path):
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(procedure.to_dict(reading_set(KNOWN_ERR, edge=edge_readings(13000.0)))))
    done = run_cli(path, "--trim-table", str(TRIM_CASE))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "pass = 1" in lines and "gain_offset_pass = 1" in lines and "trim_pass = 1" in lines
    assert "gain_err_code1_db = -0.31000" in lines
    assert "lp_trim = -3" in lines and "lp_trim_field = 5" in lines
    assert "lp_trim_low = -2" in lines and "lp_trim_low_field = 6" in lines and "trim_low_pass = 1" in lines
    figures = dict(line.split(" = ") for line in lines)
    # the committed bus response is taken out, about -0.03 dB
    assert float(figures["edge_untrimmed_hz"]) == pytest.approx(13000.0, rel=0.01)


def test_cli_fails_a_part_beyond_the_trim(tmp_path):
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(procedure.to_dict(reading_set(KNOWN_ERR, edge=edge_readings(6000.0)))))
    done = run_cli(path, "--trim-table", str(TRIM_CASE))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "pass = 0" in lines and "gain_offset_pass = 1" in lines and "lp_trim = 3" in lines
    assert "tester: note: lowpass trim: edge" in done.stderr and "outside 8000 to 12500 Hz" in done.stderr
    # s = 0.584 is beyond the lower settings' reach too
    assert "lp_trim_low = 3" in lines and "trim_low_pass = 0" in lines
    assert "tester: note: lowpass trim, lower settings: lp 1 edge" in done.stderr


def test_cli_without_edge_readings_fails(tmp_path):
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(procedure.to_dict(reading_set(KNOWN_ERR))))
    done = run_cli(path, "--trim-table", str(TRIM_CASE))
    assert done.returncode == 1 and "no edge readings" in done.stderr and not done.stdout


def test_cli_with_a_missing_table_fails(tmp_path):
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(procedure.to_dict(reading_set(KNOWN_ERR, edge=edge_readings(10280.0)))))
    for option in ("--trim-table", "--bus-response"):
        done = run_cli(path, option, str(tmp_path / "absent.toml"))
        assert done.returncode == 1 and "no such" in done.stderr and not done.stdout


def test_cli_states_error_at_a_corner(tmp_path):
    path = tmp_path / "readings.json"
    path.write_text(json.dumps(procedure.to_dict(reading_set(KNOWN_ERR, edge=edge_readings(10280.0)))))
    stated = {}
    for corner in ("ss_cold", None):
        done = run_cli(path, "--trim-table", str(TRIM_CASE), *(("--corner", corner) if corner else ()))
        assert done.returncode == 0, done.stderr
        lines = dict(line.split(" = ") for line in done.stdout.splitlines())
        stated[corner] = float(lines["gain_error_stated_code3_db"])
        assert float(lines["gain_error_stated_db"]) == max(
            float(lines[f"gain_error_stated_code{code}_db"]) for code in procedure.CODES)
    # ff_hot is the loudest corner of the committed table
    assert stated["ss_cold"] < stated[None]
    done = run_cli(path, "--trim-table", str(TRIM_CASE), "--corner", "nokit_corner")
    assert done.returncode == 1 and "no corner nokit_corner" in done.stderr


@pytest.mark.parametrize("name, message", [
    ("not_json.json", "not JSON"),
    ("no_codes.json", "keys"),
    ("text_sample.json", "not a list of numbers"),
    ("code_keys.json", "needs exactly"),
    ("edge_keys.json", "edge entry needs exactly"),
    ("absent.json", "no such file"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(ReadingError, match=message):
        procedure.load(CASES / name)
    done = run_cli(CASES / name)
    assert done.returncode == 1
    assert message in done.stderr
    assert "pass" not in done.stdout


# ---------------------------------------------------------------- plan from the frame table

def table_plan(tmp_path, text):
    path = tmp_path / "frames.toml"
    path.write_text(text)
    return bench.plan(bench.frames.load(path)["tester"])


def frame_lines(entries):
    return "[tester]\nframes = [\n" + "".join(
        "    {" + ", ".join([f"start_us = {start}"] + [f"{name} = {value}" for name, value in fields.items()])
        + "},\n" for start, fields in entries) + "]\n"


EDGE_US = 2100      # code 0's two 10 kHz readings


def state(code, bus, short, fast=0, **others):
    return {"fast": fast, "ovr_code": code, "ovr_en": 1, "bus_sel": bus, "short": short, **others}


def sequence(fast_us=3000, wait_us=101100, outp_tone_us=112000, codes=procedure.CODES,
             calibration=True, edge_code=0, edge_us=1050):
    entries = []
    start = 10
    for code in codes:
        entries += [(start, state(code, 1, 1, fast=1)), (start + fast_us, state(code, 1, 1)),
                    (start + fast_us + wait_us, state(code, 2, 1)),
                    (start + 105700, state(code, 2, 0)), (start + outp_tone_us, state(code, 1, 0))]
        start += 118000
        if code == edge_code:
            entries += [(start, state(code, 2, 0, tone_hz=10000)),
                        (start + edge_us, state(code, 1, 0, tone_hz=10000))]
            start += EDGE_US
    if calibration:
        entries.append((start, state(codes[-1], 3, 1)))
    return entries


def test_table_plan():
    run = bench.plan(bench.frames.load(bench.TABLE)["tester"])
    kinds = [(window.code, window.bus, window.kind) for window in run.windows]
    assert kinds[:4] == [(0, "outp", "dc"), (0, "outn", "dc"), (0, "outn", "tone"), (0, "outp", "tone")]
    assert kinds[4:6] == [(0, "outn", "edge"), (0, "outp", "edge")]
    assert len(kinds) == 20 and kinds[-2:] == [(3, "vcm", "vcm"), (3, "vcm", "vcm")]
    first = run.windows[0]
    assert first.start == pytest.approx(103.1e-3) and first.stop == pytest.approx(104.1e-3)
    assert first.expected == {"fast": 0, "short": 1, "sel_outp": 1, "sel_outn": 0, "sel_vcm": 0,
                              "en1": 0, "en2": 0, "en4": 0}
    assert run.windows[17].expected["en4"] == 1 and run.windows[17].expected["short"] == 0
    assert [gate[2] for gate in run.gates] == pytest.approx([0.05, 0.05, 0.025, 0.0125, 0.00625])
    assert [gate[3] for gate in run.gates] == [1000, 10000, 1000, 1000, 1000]
    assert run.gates[0][:2] == pytest.approx((106e-3, 118e-3))
    assert run.gates[1][:2] == pytest.approx((118.1e-3, 120.1e-3))
    for window in run.windows[4:6]:
        assert window.stop - window.start == pytest.approx(0.5e-3)
        assert window.start >= run.gates[1][0] + bench.EDGE_SETTLE_S - 1e-12
    tone = run.windows[2]
    assert (tone.start, tone.stop) == pytest.approx((107e-3, 112e-3))
    assert run.windows[3].stop - run.windows[3].start == pytest.approx(5e-3)
    assert run.windows[-1].stop < run.stop


def test_sequence_helper_matches_table(tmp_path):
    run = table_plan(tmp_path, frame_lines(sequence()))
    assert len(run.windows) == 20
    table = bench.frames.load(bench.TABLE)["tester"].frames
    assert [(frame.start_us, frame.word, frame.tone_hz) for frame in run.frames] == [
        (frame.start_us, frame.word, frame.tone_hz) for frame in table]


@pytest.mark.parametrize("options, message", [
    ({"fast_us": 2000}, "fast was set for"),
    ({"wait_us": 100500}, "after fast was cleared"),
    ({"outp_tone_us": 111500}, "tone reading starts"),
    ({"codes": (0, 1, 2)}, "code 3 lacks"),
    ({"codes": (0, 1, 2, 2)}, "settled twice"),
    ({"calibration": False}, "must end with the vcm calibration"),
    ({"edge_code": None}, "code 0 lacks readings: outn edge, outp edge"),
    ({"edge_code": 1}, "the edge is read at code 0 only"),
    ({"edge_us": 1000}, "0.477 ms after the frame"),
])
def test_plan_refuses_a_broken_sequence(tmp_path, options, message):
    with pytest.raises(bench.BenchError, match=message):
        table_plan(tmp_path, frame_lines(sequence(**options)))


def test_plan_refuses_code_without_settle(tmp_path):
    entries = sequence()
    entries[3] = (entries[3][0], state(2, 2, 0))
    with pytest.raises(bench.BenchError, match="was not settled"):
        table_plan(tmp_path, frame_lines(entries))


@pytest.mark.parametrize("others, message", [
    ({"lp": 1}, "lp 1 and lp_trim 0 differ"),
    ({"lp_trim": -1}, "lp 0 and lp_trim -1 differ"),
])
def test_plan_refuses_a_lowpass_setting(tmp_path, others, message):
    entries = sequence()
    entries[7] = (entries[7][0], {**entries[7][1], **others})
    with pytest.raises(bench.BenchError, match=message):
        table_plan(tmp_path, frame_lines(entries))


@pytest.mark.parametrize("change, message", [
    ({"tone_hz": 5000}, "a tone of 5000 Hz"),
    ({"short": 1}, "tone_hz is set with the input short"),
])
def test_plan_refuses_a_wrong_edge_frame(tmp_path, change, message):
    entries = sequence()
    entries[5] = (entries[5][0], {**entries[5][1], **change})
    with pytest.raises(bench.BenchError, match=message):
        table_plan(tmp_path, frame_lines(entries))


def test_plan_refuses_a_code_without_override(tmp_path):
    entries = sequence()
    entries[0] = (entries[0][0], {**entries[0][1], "ovr_en": 0})
    with pytest.raises(bench.BenchError, match="by the override"):
        table_plan(tmp_path, frame_lines(entries))


def test_plan_reads_fields_from_the_map(tmp_path):
    entries = sequence()
    run = table_plan(tmp_path, frame_lines(entries))
    assert run.frames[0].word == 0x960 and run.frames[7].word == 0xB60 and run.frames[-1].word == 0x7E0
    assert run.frames[5].word == 0x180 and run.frames[5].tone_hz == 10000
    assert [window.expected["sel_outn"] for window in run.windows[:6]] == [0, 1, 1, 0, 1, 0]
    assert [window.code for window in run.windows[2:20:4]] == [0, 1, 2, 3, 3]
    assert [window.kind for window in run.windows[2:20:4]] == ["tone", "dc", "dc", "dc", "vcm"]


# ---------------------------------------------------------------- bench results

def direct_log(skip=None, text=None, dead=None):
    lines = []
    for code in procedure.CODES:
        for name, value in (("gain_db", 6.0206 * code), ("diff_v", 0.001), ("outp_v", 0.01),
                            ("outn_v", 0.009), ("vbp_headroom_v", 1.19), ("amp_cm_v", -0.0015),
                            ("idd_ua", 2.1 + 0.6 * code)):
            if (name, code) == skip:
                continue
            if dead and dead[0] == name and code == 2:
                value = dead[1]
            lines.append(f"direct_{name}_code{code} = {text if text and code == 2 else value}")
    return "\n".join(lines) + "\n"


def test_direct_figures_read():
    found = bench.direct_figures(direct_log(), 1.62)
    assert found[("gain_db", 3)] == pytest.approx(18.0618)
    assert found[("idd_ua", 3)] == pytest.approx(3.9)
    assert len(found) == 28


def test_direct_figure_missing_or_garbled():
    with pytest.raises(bench.BenchError, match="diff_v at code 1"):
        bench.direct_figures(direct_log(skip=("diff_v", 1)), 1.62)
    with pytest.raises(bench.BenchError, match="idd_ua at code 0"):
        bench.direct_figures(direct_log(skip=("idd_ua", 0)), 1.62)
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.direct_figures(direct_log(text="nan"), 1.62)
    with pytest.raises(bench.BenchError, match="printed twice"):
        bench.direct_figures(direct_log() + "direct_gain_db_code0 = 0.1\n", 1.62)


@pytest.mark.parametrize("dead, message", [
    (("vbp_headroom_v", 0.02), "code 2 ran from a dead operating point: vbp 1.6 V"),
    (("amp_cm_v", -0.88), "common mode -880 mV"),
    (("idd_ua", 0.05), "vdd current 0.05 uA"),
])
def test_direct_dead_operating_point_fails(dead, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.direct_figures(direct_log(dead=dead), 1.62)


def test_lost_frame_is_caught():
    run = bench.plan(bench.frames.load(bench.TABLE)["tester"])
    window = run.windows[0]
    time = np.array([0.0, 1.0])
    data = {"time": time}
    data.update({name: np.full(2, 1.62 * level) for name, level in window.expected.items()})
    bench.check_logic(data, window, 1.62)
    data["sel_outp"] = np.zeros(2)
    with pytest.raises(bench.BenchError, match="sel_outp .* expected high"):
        bench.check_logic(data, window, 1.62)


def test_window_outside_record():
    with pytest.raises(bench.BenchError, match="outside the record"):
        bench.cut(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 1.5)
    times, values = bench.cut(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]), 0.25, 1.5)
    assert times.tolist() == [0.25, 1.0, 1.5] and values.tolist() == [0.25, 1.0, 1.5]


# ---------------------------------------------------------------- deck sources

def pwl_points(text, name):
    body = text.split(f"{name} ", 1)[1].split("pwl(", 1)[1].split("+ )", 1)[0]
    fields = body.replace("+", " ").split()
    return [(float(time[:-1]) * 1e-9, float(level)) for time, level in zip(fields[0::2], fields[1::2])]


def test_tone_gate_and_breakpoints():
    run = bench.plan(bench.frames.load(bench.TABLE)["tester"])
    text = bench.sources(run)
    gate = pwl_points(text, "vgate")
    levels = sorted({level for _, level in gate} - {0.0}, reverse=True)
    assert levels == pytest.approx([0.05, 0.025, 0.0125, 0.00625])
    rising = [time for (time, level), (_, after) in zip(gate, gate[1:]) if level == 0 and after > 0]
    assert rising == pytest.approx([0.106, 0.226, 0.344, 0.462])
    edge = pwl_points(text, "vedge")
    assert sorted({level for _, level in edge} - {0.0}) == pytest.approx([0.05])
    edge_rising = [time for (time, level), (_, after) in zip(edge, edge[1:]) if level == 0 and after > 0]
    assert edge_rising == pytest.approx([0.1181])

    marks = [time for time, _ in pwl_points(text, "vmark")]
    assert np.all(np.diff(marks) > 0)
    for window in run.windows:
        assert min(abs(np.array(marks) - window.start)) < 1e-10
        assert min(abs(np.array(marks) - window.stop)) < 1e-10
    during = [time for time in marks if 0.106 <= time <= 0.118]
    latches = [time for time in bench.latch_times(run) if 0.106 <= time <= 0.118]
    assert latches == pytest.approx([0.112010 + 13.01e-6])
    comb = [time for time in during if abs(time - latches[0]) > 1e-9]
    assert np.allclose(np.diff(comb), 250e-6, atol=1e-10)
    for latch in bench.latch_times(run):
        assert min(abs(np.array(marks) - latch)) < 1e-10
    grid = 0.1181 + 10e-6 * np.arange(round((0.1201 - 0.1181) / 10e-6) + 1)
    assert all(min(abs(np.array(marks) - time)) < 1e-10 for time in grid)
    assert f".param tester_stop  = {run.stop:.9g}" in text
    assert ".param vcm_shift    = -0.05" in text


def test_deck_body_settings():
    body = bench.BODY.read_text()
    assert body.splitlines()[0].startswith("* tester:")
    assert ".option klu" in body and "chgtol" not in body
    assert "set num_threads=1" in body
    assert ".tran 10u {tester_stop} 0 1m" in body
    assert "foreach" not in body and "\nop\n" not in body and "\nac " not in body
    direct = bench.DIRECT_BODY.read_text()
    assert direct.splitlines()[0].startswith("* tester_direct:")
    assert "set num_threads=1" in direct
    assert "foreach code 0 1 2 3" in direct and ".option keepopinfo" in direct
    assert ".tran" not in direct and "vrst   rst_n  0      0" in direct
    assert "\n  op\n" not in direct and "setplot previous" in direct


def test_register_wrapper_matches_the_netlist():
    wrapper = bench.REGISTER_SOURCES[0].read_text()
    cell = bench.REGISTER.read_text()
    assert "input  wire [5:0]  pins" in wrapper and "output wire [18:0] drives" in wrapper
    assert 'sim_args=["ctrl_cosim.vvp"]' in cell
    inverted = re.findall(r"assign drives\[(\d+)\]\s*=\s*~(\w+);", wrapper)
    assert sorted(name for _, name in inverted) == ["buf_en_n", "sel_outn_n", "sel_outp_n", "sel_vcm_n"]
    joined = cell.replace("\n+", " ")
    outputs = re.search(r"(?m)^alogic\s+\[[^\]]*\]\s+\[(dshort[^\]]*)\] register", joined).group(1).split()
    assert len(outputs) == 19
    assert sorted(name[1:] for name in outputs if name.startswith("~")) == [
        "dbufn", "dselnn", "dselpn", "dselvn"]
    # the first node of the vector is its highest bit
    for bit, name in inverted:
        assert outputs[18 - int(bit)].startswith("~"), name
    direct = dict(re.findall(r"\.(\w+)\s+\(drives\[(\d+)\]\)", wrapper))
    assert {name: outputs[18 - int(bit)] for name, bit in direct.items()} == {
        "short": "dshort", "sel_outp": "dselp", "sel_outn": "dseln", "sel_vcm": "dselv", "buf_en": "dbuf",
        "fast": "dfast", "en1": "den1", "en2": "den2", "en4": "den4", "lp1": "dlp1", "lp2": "dlp2",
        "lp3": "dlp3", "trim0": "dtrim0", "trim1": "dtrim1", "trim2": "dtrim2"}

    # every digital output reaches its pin through a bridge
    bridges = dict(re.findall(r"(?m)^a\w+\s+\[(d\w+)\]\s+\[(\w+)\]\s+edge\w+$", cell))
    assert {name[1:] if name.startswith("~") else name for name in outputs} == set(bridges)
    assert bridges["dlp1"] == "lp1" and bridges["dtrim2"] == "trim2"
    assert ".sdo        ()" in wrapper


# ---------------------------------------------------------------- start of the transient

def start_log(vbp=0.43, cm=0.002, idd=4.1):
    return f"start_vbp_v = {vbp}\nstart_cm_v = {cm}\nstart_idd_ua = {idd}\n"


def test_live_start_is_accepted():
    found = bench.start_state(start_log(), 1.62)
    assert found == {"start_vbp_v": 0.43, "start_cm_v": 0.002, "start_idd_ua": 4.1}


@pytest.mark.parametrize("values, message", [
    ({"vbp": 1.50}, "vbp 1.5 V at vdd 1.62 V"),
    ({"cm": -0.88}, "common mode -880 mV"),
    ({"cm": 0.15}, "common mode 150 mV"),
    ({"idd": 0.3}, "vdd current 0.3 uA"),
    ({"idd": 45.0}, "vdd current 45 uA"),
])
def test_dead_start_fails(values, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.start_state(start_log(**values), 1.62)


def test_start_missing_or_garbled_fails():
    with pytest.raises(bench.BenchError, match="printed no start_idd_ua"):
        bench.start_state(start_log().replace("start_idd_ua", "idd"), 1.62)
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.start_state(start_log(vbp="nan"), 1.62)


# ---------------------------------------------------------------- direct edge

def test_direct_edge_read():
    log = "direct_gain_db_code0 = 0.01\ndirect_edge_hz = 9812.5\ndirect_edge_ratio = 0.7012\n"
    assert bench.direct_edge(log) == (pytest.approx(9812.5), pytest.approx(0.7012))


@pytest.mark.parametrize("log, message", [
    ("direct_edge_hz = 9812.5\n", "no direct_edge_ratio"),
    ("direct_edge_hz = 9812.5\ndirect_edge_ratio = 1.2\n", "ratio 1.2"),
    ("direct_edge_hz = -1\ndirect_edge_ratio = 0.7\n", "reads -1 Hz"),
    ("direct_edge_hz = nan\ndirect_edge_ratio = 0.7\n", "not finite"),
])
def test_direct_edge_missing_or_garbled(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.direct_edge(log)


@pytest.mark.parametrize("edge, code", [(10000.0, 0), (9400.0, 1), (11400.0, -2), (7000.0, 3), (6000.0, 3)])
def test_direct_trim_takes_the_nearest_code(edge, code):
    table = procedure.load_trim_table(CASES / "trim_design.toml")
    found, trimmed, passed = bench.direct_trim(edge, table)
    assert found == code
    assert trimmed == pytest.approx(edge * table.factor(code))
    assert passed == (8000 <= trimmed <= 12500)


@pytest.mark.parametrize("edge, code, passes", [
    (10280.0, 0, True), (12850.0, -2, True), (8224.0, 2, True), (5500.0, 3, False), (25000.0, -4, False)])
def test_direct_low_trim_from_the_ac_edge(edge, code, passes):
    table = procedure.load_trim_table(CASES / "trim_design.toml")
    found, edges, passed = bench.direct_low_trim(edge, table)
    assert found == code and passed is passes
    factor = edge / 10280.0 * (8 + code) / 8
    assert edges == pytest.approx(tuple(factor * table.lp_edge_hz[lp] for lp in (1, 2, 3)))
