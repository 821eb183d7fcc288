# ============================================================================
# procedure.py
# Production-test verdict from test-bus readings
# ============================================================================

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- limits and settings

CODES              = (0, 1, 2, 3)
STEP_DB            = 6.0206
GAIN_LIMIT_DB      = 0.6
OFFSET_LIMIT_V     = 0.1

# tone
TONE_HZ            = 1000.0
TONE_OUTPUT_PEAK_V = 0.1       # V, differential at the outputs: 200 mVpp, half full scale
TONE_PERIODS       = 5         # 3 sigma within 0.027 dB at every code and corner; each period costs CPU

# stated gain error
# The tone level term is the gain compression at half full scale, taken as a
# cubic's: 3/4 of hd3 at full scale, which the thd_18db row's -54.5 dB at
# ss_hot_1v62 bounds. It is an estimate until the tester bench reads the
# half-scale tone.
NOISE_SIGMAS       = 3
BUFFER_AC_DB       = 0.005     # buffer's 1 kHz gain against its DC calibration
CHORD_FIT_DB       = 0.005     # calibration chord and tone fit
TONE_LEVEL_DB      = 0.013
FIXED_ERROR_DB     = BUFFER_AC_DB + CHORD_FIT_DB + TONE_LEVEL_DB
DENSITY_TABLE      = Path(__file__).resolve().with_name("noise_density.toml")

# reading checks
LEAST_PERIODS      = TONE_PERIODS
PERIOD_TOLERANCE   = 1e-3      # of a period
LEAST_PER_PERIOD   = 16        # samples a period, on average
LEAST_DC_POINTS    = 2
LEAST_VCM_SPAN_V   = 0.01
BUFFER_GAIN_RANGE  = (0.9, 1.1)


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
    code:            int
    gain_db:         float
    gain_err_db:     float
    diff_v:          float
    outp_v:          float         # from vcm
    outn_v:          float         # from vcm
    sigma_db:        float         # of the gain reading, from the channel's noise
    stated_error_db: float         # NOISE_SIGMAS sigma plus the fixed terms

    def gain_limit_db(self):
        """The gain limit less the stated error: the guard band's inner edge."""
        return GAIN_LIMIT_DB - self.stated_error_db

    def passed(self):
        return judge_code(self.gain_err_db, self.diff_v, self.outp_v, self.outn_v,
                          guard_db=self.stated_error_db)

    def in_guard_band(self):
        return self.gain_limit_db() < abs(self.gain_err_db) <= GAIN_LIMIT_DB


@dataclass
class Verdict:
    buffer_gain:     float
    buffer_offset_v: float
    codes:           list
    corner:          str = ""      # of the densities, the worst at each code when empty
    notes:           list = field(default_factory=list)

    @property
    def passed(self):
        return all(result.passed() for result in self.codes)

    @property
    def gain_error_db(self):
        """Largest stated gain error over the codes."""
        return max(result.stated_error_db for result in self.codes)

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
        """True when a gain reading lies inside the guard band of its code."""
        return any(result.in_guard_band() for result in self.codes)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def judge_code(gain_err_db, diff_v, outp_v, outn_v, guard_db=0.0):
    """Limits of the yield row, bounds included, the gain limit less guard_db."""
    return (abs(gain_err_db) <= GAIN_LIMIT_DB - guard_db and abs(diff_v) <= OFFSET_LIMIT_V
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


def tone_fit(record, what, frequency, origin):
    """Complex amplitude at the tone, against sin(2 pi f (t - origin)), and its noise shape.

    The fit carries an offset and a ramp beside the tone, so the servo's slow
    drift after the input is switched does not leak into the amplitude. The
    shape is the 2 x 2 covariance of the phasor's real and imaginary parts
    per V^2/Hz of white noise on the record, close to 1/T on each.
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
    weights = trapezoid_weights(time)
    root = np.sqrt(weights)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    if rank < basis.shape[1]:
        raise ReadingError(f"{what}: samples too few or too close to fit the tone")

    # White noise of one-sided density S gives the integrals of the fit a
    # covariance of S/2 times the normal matrix, so the solution's is S/2
    # times its inverse.
    normal = basis.T @ (basis * weights[:, None])
    shape = np.linalg.inv(normal)[:2, :2] / 2
    return complex(solution[0], solution[1]), shape


def tone_phasor(record, what, frequency, origin):
    """Complex amplitude at the tone, against sin(2 pi f (t - origin))."""
    return tone_fit(record, what, frequency, origin)[0]


def gain_sigma_db(tone_p, tone_n, shape_p, shape_n, density_p, density_n, level):
    """Sigma of the gain reading in dB from the two tone fits.

    The two outputs are read at different times, so their noise adds in
    power whatever its correlation on the part. Only the noise along the
    phasor of outp - outn moves its magnitude. level is the tone's
    differential amplitude at nominal gain, so the guard band does not move
    with the part's own gain.
    """
    differential = tone_p - tone_n
    direction = np.array([differential.real, differential.imag]) / abs(differential)
    variance = direction @ (density_p * shape_p + density_n * shape_n) @ direction
    return 20 / math.log(10) * math.sqrt(variance) / level


# ---------------------------------------------------------------- densities

def load_densities(path=DENSITY_TABLE):
    """{corner: {code: (outp, outn)}}, one-sided V^2/Hz at 1 kHz as read through the buffer.

    Each output's density is the channel's own at the pin plus the buffer's
    own, referred to its input with that output selected.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ReadingError(f"{path}: no such density table") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ReadingError(f"{path}: not a TOML table ({error})") from None
    if data.get("unit") != "nV/sqrt(Hz)" or data.get("codes") != list(CODES):
        raise ReadingError(f"{path}: needs unit nV/sqrt(Hz) and codes {list(CODES)}")
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise ReadingError(f"{path}: no corner")

    def density(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ReadingError(f"{path}: {what} is {value!r}, not a positive density")
        return (1e-9 * value) ** 2

    table = {}
    for corner, entry in corners.items():
        if not isinstance(entry, dict):
            raise ReadingError(f"{path}: corner {corner} is not a table")
        table[corner] = {}
        for bus in ("outp", "outn"):
            own = entry.get(f"{bus}_nv")
            if not isinstance(own, list) or len(own) != len(CODES):
                raise ReadingError(f"{path}: {corner} {bus}_nv needs one density a code")
            buffer = density(entry.get(f"tbuf_{bus}_nv"), f"{corner} tbuf_{bus}_nv")
            for code, value in zip(CODES, own):
                read = density(value, f"{corner} {bus}_nv at code {code}") + buffer
                table[corner].setdefault(code, []).append(read)
        table[corner] = {code: tuple(pair) for code, pair in table[corner].items()}
    return table


def bus_densities(table, code, corner=None):
    """(outp, outn) densities at a code, at the corner, or at the worst corner for that code."""
    if corner is not None:
        if corner not in table:
            raise ReadingError(f"the density table has no corner {corner}")
        return table[corner][code]
    return max((table[name][code] for name in table), key=sum)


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


def evaluate(readings, corner=None, densities=None):
    """Gain at each code, offsets and the verdict. Raises ReadingError on any bad reading.

    The gain error is stated from the density table (the committed one unless
    densities is given) at the corner named, or at the worst corner for each
    code.
    """
    if not isinstance(readings, ReadingSet):
        raise ReadingError("no reading set")
    if not (isinstance(readings.tone_hz, (int, float)) and readings.tone_hz > 0):
        raise ReadingError(f"tone frequency {readings.tone_hz!r} is not positive")
    table = load_densities() if densities is None else densities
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
        fit_p, shape_p = tone_fit(item.outp_tone, f"{label} outp tone", readings.tone_hz,
                                  readings.tone_origin)
        fit_n, shape_n = tone_fit(item.outn_tone, f"{label} outn tone", readings.tone_hz,
                                  readings.tone_origin)
        tone_p, tone_n = fit_p / gain, fit_n / gain
        differential = abs(tone_p - tone_n)
        if differential <= 0:
            raise ReadingError(f"{label}: no tone at the outputs")
        gain_db = 20 * math.log10(differential / amplitude)

        # Stated error from the noise at the bus
        density_p, density_n = bus_densities(table, item.code, corner)
        sigma = gain_sigma_db(tone_p, tone_n, shape_p, shape_n, density_p, density_n,
                              amplitude * 2 ** item.code)
        results.append(CodeResult(item.code, gain_db, gain_db - STEP_DB * item.code,
                                  outp - outn, outp - vcm, outn - vcm,
                                  sigma, NOISE_SIGMAS * sigma + FIXED_ERROR_DB))

    verdict = Verdict(gain, offset, results, corner or "")
    for result in results:
        if result.in_guard_band():
            verdict.notes.append(
                f"code {result.code}: gain error {result.gain_err_db:+.4f} dB lies inside the guard "
                f"band, within the stated error of {result.stated_error_db:.4f} dB of the "
                f"{GAIN_LIMIT_DB:g} dB limit; the part is rejected")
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
                  (f"gain_sigma_code{result.code}_db", f"{result.sigma_db:.5f}"),
                  (f"gain_error_stated_code{result.code}_db", f"{result.stated_error_db:.5f}"),
                  (f"diff_code{result.code}_mv", f"{1e3 * result.diff_v:.4f}"),
                  (f"outp_code{result.code}_mv", f"{1e3 * result.outp_v:.4f}"),
                  (f"outn_code{result.code}_mv", f"{1e3 * result.outn_v:.4f}")]
    lines += [("gain_error_stated_db", f"{verdict.gain_error_db:.5f}"),
              ("pass", "1" if verdict.passed else "0")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester.procedure",
                                     description="Verdict of the production test from a reading set.")
    parser.add_argument("readings", help="reading set, JSON")
    parser.add_argument("--corner", help="state the gain error from this corner's densities "
                                         "(default: the worst corner at each code)")
    parser.add_argument("--densities", default=str(DENSITY_TABLE), help="noise density table")
    options = parser.parse_args(argv)
    try:
        verdict = evaluate(load(options.readings), options.corner, load_densities(options.densities))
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
