# ============================================================================
# procedure.py
# Production-test verdict from test-bus readings
# ============================================================================

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- limits and settings

CODES             = (0, 1, 2, 3)
STEP_DB           = 6.0206
GAIN_LIMIT_DB     = 0.6
OFFSET_LIMIT_V    = 0.1
TONE_HZ           = 1000.0

# Worst error of a gain reading, stated for the whole procedure: the buffer's
# 1 kHz gain against its DC calibration (0.005 dB), and the calibration chord,
# the fit and the tone level (0.005 dB together).
GAIN_ERROR_DB     = 0.01

LEAST_PERIODS     = 2
PERIOD_TOLERANCE  = 1e-3      # of a period
LEAST_PER_PERIOD  = 16        # samples a period, on average
LEAST_DC_POINTS   = 2
LEAST_VCM_SPAN_V  = 0.01
BUFFER_GAIN_RANGE = (0.9, 1.1)


class ReadingError(Exception):
    pass


# ---------------------------------------------------------------- readings

@dataclass
class Record:
    """One digitizer record of atb: sample times in s and values in V."""
    time:  np.ndarray
    value: np.ndarray

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.value = np.asarray(self.value, dtype=float)


@dataclass
class CodeReadings:
    code:            int
    outp_dc:         Record        # input short
    outn_dc:         Record        # input short
    outp_tone:       Record
    outn_tone:       Record
    input_amplitude: float         # V peak, differential, at the source


@dataclass
class ReadingSet:
    vcm_levels:   tuple            # (level during the code readings, second level), V
    vcm_readings: tuple            # atb at those levels
    codes:        list
    tone_hz:      float = TONE_HZ
    tone_origin:  float = 0.0      # s, where the source's sine crosses zero rising
    source:       str = ""


# ---------------------------------------------------------------- results

@dataclass
class CodeResult:
    code:        int
    gain_db:     float
    gain_err_db: float
    diff_v:      float
    outp_v:      float             # from vcm
    outn_v:      float             # from vcm

    def passed(self):
        return judge_code(self.gain_err_db, self.diff_v, self.outp_v, self.outn_v)


@dataclass
class Verdict:
    buffer_gain:     float
    buffer_offset_v: float
    codes:           list
    gain_error_db:   float = GAIN_ERROR_DB
    notes:           list = field(default_factory=list)

    @property
    def passed(self):
        return all(result.passed() for result in self.codes)

    def worst_gain_err_db(self):
        return worst([result.gain_err_db for result in self.codes])

    def worst_diff_v(self):
        return worst([result.diff_v for result in self.codes])

    def worst_output_v(self):
        return worst([value for result in self.codes for value in (result.outp_v, result.outn_v)])

    def least_margin_db(self):
        """Distance of the gain reading nearest a limit from that limit."""
        return min(GAIN_LIMIT_DB - abs(result.gain_err_db) for result in self.codes)

    def marginal(self):
        """True when a gain reading lies within the procedure's own error of a limit."""
        return self.least_margin_db() < self.gain_error_db


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def judge_code(gain_err_db, diff_v, outp_v, outn_v):
    """Limits of the yield row, bounds included."""
    return (abs(gain_err_db) <= GAIN_LIMIT_DB and abs(diff_v) <= OFFSET_LIMIT_V
            and abs(outp_v) <= OFFSET_LIMIT_V and abs(outn_v) <= OFFSET_LIMIT_V)


# ---------------------------------------------------------------- reductions

def checked(record, what):
    if not isinstance(record, Record):
        raise ReadingError(f"{what}: no record")
    time, value = record.time, record.value
    if time.ndim != 1 or value.shape != time.shape:
        raise ReadingError(f"{what}: times and values differ in shape")
    if time.size < LEAST_DC_POINTS:
        raise ReadingError(f"{what}: {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ReadingError(f"{what}: a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise ReadingError(f"{what}: sample times do not rise")
    return time, value


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def dc_level(record, what):
    """Time average of the record, as an integrating voltmeter reads it."""
    time, value = checked(record, what)
    weights = trapezoid_weights(time)
    return float(np.sum(weights * value) / np.sum(weights))


def tone_phasor(record, what, frequency, origin):
    """Complex amplitude at the tone, against sin(2 pi f (t - origin)).

    The fit carries an offset and a ramp beside the tone, so the servo's slow
    drift after the input is switched does not leak into the amplitude.
    """
    time, value = checked(record, what)
    period = 1.0 / frequency
    periods = (time[-1] - time[0]) / period
    if round(periods) < LEAST_PERIODS or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise ReadingError(f"{what}: spans {periods:.6g} periods, not a whole number of at least "
                           f"{LEAST_PERIODS}")
    if time.size < LEAST_PER_PERIOD * round(periods):
        raise ReadingError(f"{what}: {time.size} samples over {round(periods)} periods")

    phase = 2 * math.pi * frequency * (time - origin)
    middle = (time[0] + time[-1]) / 2
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time),
                             (time - middle) / period])
    root = np.sqrt(trapezoid_weights(time))
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    if rank < basis.shape[1]:
        raise ReadingError(f"{what}: samples too few or too close to fit the tone")
    return complex(solution[0], solution[1])


# ---------------------------------------------------------------- procedure

def calibration(readings):
    levels, records = readings.vcm_levels, readings.vcm_readings
    if len(levels) != 2 or len(records) != 2:
        raise ReadingError("the calibration needs vcm read at exactly two levels")
    for level in levels:
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise ReadingError(f"vcm level {level!r} is not a number")
    if abs(levels[1] - levels[0]) < LEAST_VCM_SPAN_V:
        raise ReadingError(f"vcm levels {levels[0]:.4g} and {levels[1]:.4g} V are too close "
                           f"to calibrate the buffer")
    read = [dc_level(record, f"vcm at {level:.4g} V") for level, record in zip(levels, records)]
    gain = (read[1] - read[0]) / (levels[1] - levels[0])
    if not BUFFER_GAIN_RANGE[0] <= gain <= BUFFER_GAIN_RANGE[1]:
        raise ReadingError(f"buffer gain {gain:.6g} from the vcm readings is outside "
                           f"{BUFFER_GAIN_RANGE[0]:g} to {BUFFER_GAIN_RANGE[1]:g}")
    offset = read[0] - gain * levels[0]
    return gain, offset


def evaluate(readings):
    """Gain at each code, offsets and the verdict. Raises ReadingError on any bad reading."""
    if not isinstance(readings, ReadingSet):
        raise ReadingError("no reading set")
    if not (isinstance(readings.tone_hz, (int, float)) and readings.tone_hz > 0):
        raise ReadingError(f"tone frequency {readings.tone_hz!r} is not positive")
    gain, offset = calibration(readings)
    vcm = readings.vcm_levels[0]

    found = sorted(item.code for item in readings.codes)
    if found != list(CODES):
        raise ReadingError(f"readings of codes {found}, the procedure needs exactly {list(CODES)}")

    results = []
    for item in sorted(readings.codes, key=lambda entry: entry.code):
        label = f"code {item.code}"
        amplitude = item.input_amplitude
        if isinstance(amplitude, bool) or not isinstance(amplitude, (int, float)) \
                or not math.isfinite(amplitude) or amplitude <= 0:
            raise ReadingError(f"{label}: input amplitude {amplitude!r} is not a positive number")

        # DC offsets with the input short
        outp = (dc_level(item.outp_dc, f"{label} outp") - offset) / gain
        outn = (dc_level(item.outn_dc, f"{label} outn") - offset) / gain

        # Tone on each output
        tone_p = tone_phasor(item.outp_tone, f"{label} outp tone", readings.tone_hz,
                             readings.tone_origin) / gain
        tone_n = tone_phasor(item.outn_tone, f"{label} outn tone", readings.tone_hz,
                             readings.tone_origin) / gain
        differential = abs(tone_p - tone_n)
        if differential <= 0:
            raise ReadingError(f"{label}: no tone at the outputs")
        gain_db = 20 * math.log10(differential / amplitude)
        results.append(CodeResult(item.code, gain_db, gain_db - STEP_DB * item.code,
                                  outp - outn, outp - vcm, outn - vcm))

    verdict = Verdict(gain, offset, results)
    if verdict.marginal():
        verdict.notes.append(f"a gain reading lies within {GAIN_ERROR_DB:g} dB of a limit")
    return verdict


# ---------------------------------------------------------------- files

def record_from(entry, what):
    if not isinstance(entry, dict) or set(entry) != {"time", "value"}:
        raise ReadingError(f"{what}: a record needs exactly time and value")
    for key in ("time", "value"):
        items = entry[key]
        if not isinstance(items, list) or not all(
                isinstance(item, (int, float)) and not isinstance(item, bool) for item in items):
            raise ReadingError(f"{what}: {key} is not a list of numbers")
    return Record(entry["time"], entry["value"])


def load(path):
    """A reading set from a JSON file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ReadingError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReadingError(f"{path}: not JSON ({error})") from None
    try:
        return from_dict(data)
    except ReadingError as error:
        raise ReadingError(f"{path}: {error}") from None


def from_dict(data):
    known = {"vcm_levels", "vcm_readings", "codes", "tone_hz", "tone_origin", "source"}
    if not isinstance(data, dict):
        raise ReadingError("not a reading set")
    if set(data) - known or not {"vcm_levels", "vcm_readings", "codes"} <= set(data):
        raise ReadingError(f"keys {sorted(data)} are not those of a reading set")
    levels, records = data["vcm_levels"], data["vcm_readings"]
    if not isinstance(levels, list) or not isinstance(records, list):
        raise ReadingError("vcm_levels and vcm_readings must be lists")
    if not isinstance(data["codes"], list):
        raise ReadingError("codes must be a list")
    codes = []
    keys = {"code", "outp_dc", "outn_dc", "outp_tone", "outn_tone", "input_amplitude"}
    for index, entry in enumerate(data["codes"]):
        if not isinstance(entry, dict) or set(entry) != keys:
            raise ReadingError(f"code entry {index + 1} needs exactly {', '.join(sorted(keys))}")
        code = entry["code"]
        if isinstance(code, bool) or not isinstance(code, int):
            raise ReadingError(f"code entry {index + 1}: code is not a whole number")
        label = f"code {code}"
        codes.append(CodeReadings(code, *(record_from(entry[key], f"{label} {key}")
                                          for key in ("outp_dc", "outn_dc", "outp_tone", "outn_tone")),
                                  entry["input_amplitude"]))
    return ReadingSet(tuple(levels), tuple(record_from(item, f"vcm reading {index + 1}")
                                           for index, item in enumerate(records)),
                      codes, data.get("tone_hz", TONE_HZ), data.get("tone_origin", 0.0),
                      data.get("source", ""))


def to_dict(readings):
    def record(item):
        return {"time": item.time.tolist(), "value": item.value.tolist()}
    return {
        "source":       readings.source,
        "tone_hz":      readings.tone_hz,
        "tone_origin":  readings.tone_origin,
        "vcm_levels":   list(readings.vcm_levels),
        "vcm_readings": [record(item) for item in readings.vcm_readings],
        "codes": [{"code": item.code, "input_amplitude": item.input_amplitude,
                   "outp_dc": record(item.outp_dc), "outn_dc": record(item.outn_dc),
                   "outp_tone": record(item.outp_tone), "outn_tone": record(item.outn_tone)}
                  for item in readings.codes],
    }


# ---------------------------------------------------------------- command line

def figures(verdict):
    lines = [("buffer_gain", f"{verdict.buffer_gain:.6f}"),
             ("buffer_offset_mv", f"{1e3 * verdict.buffer_offset_v:.4f}")]
    for result in verdict.codes:
        lines += [(f"gain_err_code{result.code}_db", f"{result.gain_err_db:.5f}"),
                  (f"diff_code{result.code}_mv", f"{1e3 * result.diff_v:.4f}"),
                  (f"outp_code{result.code}_mv", f"{1e3 * result.outp_v:.4f}"),
                  (f"outn_code{result.code}_mv", f"{1e3 * result.outn_v:.4f}")]
    lines += [("gain_error_stated_db", f"{verdict.gain_error_db:g}"),
              ("pass", "1" if verdict.passed else "0")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester.procedure",
                                     description="Verdict of the production test from a reading set.")
    parser.add_argument("readings", help="reading set, JSON")
    options = parser.parse_args(argv)
    try:
        verdict = evaluate(load(options.readings))
    except ReadingError as error:
        print(f"tester: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(verdict):
        print(f"{name} = {value}")
    for note in verdict.notes:
        print(f"tester: note: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
