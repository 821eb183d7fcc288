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
from scipy.optimize import brentq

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

# lowpass trim
EDGE_LOW_HZ        = 1000.0
EDGE_HIGH_HZ       = 10000.0
EDGE_TARGET_HZ     = 10000.0
EDGE_WINDOW_HZ     = (8000.0, 12500.0)
LOWER_SETTINGS     = (1, 2, 3)     # lp values that take the lower settings' own code
SETTING_WINDOW     = (0.8, 1.25)   # of the setting's nominal edge
TRIM_CODES         = tuple(range(-4, 4))
TRIM_UNITS_RESET   = 8
OUTPUT_POLE_HZ     = (100.0, 1e7)  # search range of the shape's output pole
TRIM_TABLE         = Path(__file__).resolve().with_name("trim_table.toml")
BUS_TABLE          = Path(__file__).resolve().with_name("bus_response.toml")

# stated edge error
# The density table holds 1 kHz only, and its density stands for the 10 kHz
# one too. Every channel source reaches the outputs through the output pole
# at least, so this is a bound.
# The shape is two real poles at the table's pole ratio, scaled to the
# table's edge at trim 0. From the design table it put the extracted edges
# of the four corners at code 0 within -0.38 to +0.06 % of their ac runs.
SHAPE_ERROR        = 0.005     # of the edge
SHAPE_LIMIT        = 0.03      # the table's edge at trim 0 against the shape
BUS_LIMIT_DB       = 0.5       # largest bus response the table may hold

# reading checks
LEAST_PERIODS      = TONE_PERIODS
PERIOD_TOLERANCE   = 1e-3      # of a period
LEAST_PER_PERIOD   = 16        # samples a period, on average
LEAST_DC_POINTS    = 2
LEAST_VCM_SPAN_V   = 0.01
BUFFER_GAIN_RANGE  = (0.9, 1.1)
EDGE_RATIO_RANGE   = (0.2, 1.2)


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
class EdgeReadings:
    code:        int               # gain code, lp = 0 and trim 0
    outp_low:    Record
    outn_low:    Record
    outp_high:   Record
    outn_high:   Record
    low_hz:      float = EDGE_LOW_HZ
    high_hz:     float = EDGE_HIGH_HZ
    low_origin:  float = 0.0       # s, where each tone's sine crosses zero rising
    high_origin: float = 0.0


@dataclass
class ReadingSet:
    vcm_levels:   tuple            # (level during the code readings, second level), V
    vcm_readings: tuple            # atb at those levels
    codes:        list
    tone_hz:      float = TONE_HZ
    tone_origin:  float = 0.0      # s, where the source's sine crosses zero rising
    source:       str = ""
    edge:         EdgeReadings = None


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


@dataclass
class TrimResult:
    gain_code:    int
    ratio_read:   float         # 10 kHz over 1 kHz of outp - outn at atb
    bus_db:       float         # the bus's own 10 kHz over 1 kHz, taken out
    ratio:        float         # the channel's
    untrimmed_hz: float
    trim:         int
    trimmed_hz:   float         # predicted at that trim code
    sigma:        float         # of the edge, relative, from the channel's noise
    stated_error: float         # relative, NOISE_SIGMAS sigma plus the fixed terms
    reason:       str = ""      # why the part fails at lp = 0, empty when it passes
    scale:        float = 1.0   # untrimmed edge over the table's at trim 0
    trim_low:     int = 0       # code for lp = 1 to 3
    low_factor:   float = 1.0   # predicted edge over the table's at those settings
    low_edge_hz:  tuple = ()    # predicted at each of LOWER_SETTINGS with trim_low
    low_reason:   str = ""      # why the part fails at lp = 1 to 3

    def passed(self):
        return not self.reason

    def low_passed(self):
        return not self.low_reason

    def field(self):
        """The lp_trim field that holds the code, bits 2:0 in two's complement."""
        return self.trim & 0b111

    def low_field(self):
        return self.trim_low & 0b111


@dataclass
class PartVerdict:
    gains: Verdict
    trim:  TrimResult

    @property
    def passed(self):
        return self.gains.passed and self.trim.passed() and self.trim.low_passed()

    @property
    def notes(self):
        notes = list(self.gains.notes)
        if self.trim.reason:
            notes.append(f"lowpass trim: {self.trim.reason}")
        if self.trim.low_reason:
            notes.append(f"lowpass trim, lower settings: {self.trim.low_reason}")
        return notes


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


def amplitude_sigma(tone_p, tone_n, shape_p, shape_n, density_p, density_n):
    """Sigma of |outp - outn| in V from the two tone fits.

    The two outputs are read at different times, so their noise adds in
    power whatever its correlation on the part. Only the noise along the
    phasor of outp - outn moves its magnitude.
    """
    differential = tone_p - tone_n
    direction = np.array([differential.real, differential.imag]) / abs(differential)
    return math.sqrt(direction @ (density_p * shape_p + density_n * shape_n) @ direction)


def gain_sigma_db(tone_p, tone_n, shape_p, shape_n, density_p, density_n, level):
    """Sigma of the gain reading in dB from the two tone fits.

    level is the tone's differential amplitude at nominal gain, so the guard
    band does not move with the part's own gain.
    """
    sigma = amplitude_sigma(tone_p, tone_n, shape_p, shape_n, density_p, density_n)
    return 20 / math.log(10) * sigma / level


# ---------------------------------------------------------------- densities

def load_densities(path=DENSITY_TABLE):
    """{corner: {code: (outp, outn)}}, one-sided V^2/Hz at 1 kHz as read through the buffer.

    Each output's density is the channel's own at the pin plus the buffer's
    own, referred to its input with that output selected.
    """
    data = read_toml(path, "density table")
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


# ---------------------------------------------------------------- lowpass shape

def shape_power(frequency, output_pole, pole_ratio):
    """|H|^2 of two real poles, the gain-stage pole at pole_ratio times the output pole."""
    gain_stage_pole = pole_ratio * output_pole
    return 1 / ((1 + (frequency / output_pole) ** 2) * (1 + (frequency / gain_stage_pole) ** 2))


def shape_ratio(output_pole, pole_ratio, low=EDGE_LOW_HZ, high=EDGE_HIGH_HZ):
    """Gain at high over gain at low."""
    return math.sqrt(shape_power(high, output_pole, pole_ratio) / shape_power(low, output_pole, pole_ratio))


def shape_edge(output_pole, pole_ratio, low=EDGE_LOW_HZ):
    """Where the gain is 3.01 dB below the gain at low."""
    half = shape_power(low, output_pole, pole_ratio) / 2
    top = low + 10 * max(output_pole, pole_ratio * output_pole)
    return brentq(lambda frequency: shape_power(frequency, output_pole, pole_ratio) - half,
                  low, top, xtol=1e-9, rtol=1e-13)


def edge_from_ratio(ratio, pole_ratio, low=EDGE_LOW_HZ, high=EDGE_HIGH_HZ):
    """Edge of the shape whose gain at high is ratio times that at low.

    Both poles scale together, so only the output pole is solved for. A
    ratio beyond the shape's reach over OUTPUT_POLE_HZ gives 0 or inf.
    """
    bottom, top = (math.log(pole) for pole in OUTPUT_POLE_HZ)

    def miss(scale):
        return shape_ratio(math.exp(scale), pole_ratio, low, high) - ratio

    if miss(top) <= 0:
        return math.inf
    if miss(bottom) >= 0:
        return 0.0
    return shape_edge(math.exp(brentq(miss, bottom, top, xtol=1e-13)), pole_ratio, low)


# ---------------------------------------------------------------- trim and bus tables

@dataclass
class TrimTable:
    gain_code:   int
    low_hz:      float
    high_hz:     float
    pole_ratio:  float         # gain-stage pole over output pole at trim 0
    units:       dict          # trim code: K
    edge_hz:     dict
    ratio:       dict
    correction:  float         # the run's edge at trim 0 over the shape's at its ratio
    source:      str
    lp_edge_hz:  dict          # lower setting: edge at trim 0

    def factor(self, trim):
        return self.edge_hz[trim] / self.edge_hz[0]

    def output_factor(self, trim):
        """The output pole at a trim code over the pole at trim 0."""
        return self.units[trim] / self.units[0]

    def setting_ratio(self, lp):
        """The run's edge at a lower setting over that setting's nominal edge."""
        return self.lp_edge_hz[lp] / nominal_edge_hz(lp)

    def edge(self, ratio):
        return self.correction * edge_from_ratio(ratio, self.pole_ratio, self.low_hz, self.high_hz)


@dataclass
class BusResponse:
    low_hz:  float
    high_hz: float
    corners: dict              # {corner: (least, most)}, dB, 10 kHz over 1 kHz


def read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ReadingError(f"{path}: no such {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ReadingError(f"{path}: not a TOML table ({error})") from None


def number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and value <= 0):
        raise ReadingError(f"{what} is {value!r}, not a {'positive ' if positive else ''}number")
    return float(value)


def nominal_edge_hz(lp):
    return EDGE_TARGET_HZ / 2 ** lp


def setting_window(lp):
    """Edge window of a lowpass setting in Hz."""
    return tuple(limit * nominal_edge_hz(lp) for limit in SETTING_WINDOW)


def setting_edges(data, path):
    """{lp: edge at trim 0} of the lower settings."""
    if data.get("settings") != list(LOWER_SETTINGS):
        raise ReadingError(f"{path}: needs settings {list(LOWER_SETTINGS)}")
    nominals, edges = data.get("nominal_hz"), data.get("lp_edge_hz")
    for key, values in (("nominal_hz", nominals), ("lp_edge_hz", edges)):
        if not isinstance(values, list) or len(values) != len(LOWER_SETTINGS):
            raise ReadingError(f"{path}: {key} needs one entry for each of the settings "
                               f"{list(LOWER_SETTINGS)}")
    found = {}
    for lp, nominal, edge in zip(LOWER_SETTINGS, nominals, edges):
        nominal = number(nominal, f"{path}: nominal_hz at lp {lp}", positive=True)
        if not math.isclose(nominal, nominal_edge_hz(lp), rel_tol=1e-9):
            raise ReadingError(f"{path}: nominal_hz at lp {lp} is {nominal:g}, the setting's is "
                               f"{nominal_edge_hz(lp):g} Hz")
        edge = number(edge, f"{path}: lp_edge_hz at lp {lp}", positive=True)
        # A factor of 2 catches an edge written in kHz or against the wrong setting.
        if not 0.5 <= edge / nominal <= 2:
            raise ReadingError(f"{path}: lp_edge_hz at lp {lp} is {edge:g}, not within a factor 2 "
                               f"of the nominal {nominal:g} Hz")
        found[lp] = edge
    return found


def column(data, key, path, rising=True):
    values = data.get(key)
    if not isinstance(values, list) or len(values) != len(TRIM_CODES):
        raise ReadingError(f"{path}: {key} needs one entry for each of the {len(TRIM_CODES)} trim codes")
    values = [number(value, f"{path}: {key} at trim {code:+d}", positive=True)
              for code, value in zip(TRIM_CODES, values)]
    if rising and any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ReadingError(f"{path}: {key} does not rise with the trim code")
    return dict(zip(TRIM_CODES, values))


def load_trim_table(path=TRIM_TABLE):
    """Edges and 10 kHz ratios of a design run at every trim code, checked against the shape."""
    data = read_toml(path, "trim table")
    if data.get("codes") != list(TRIM_CODES):
        raise ReadingError(f"{path}: needs codes {list(TRIM_CODES)}")
    if data.get("lp") != 0:
        raise ReadingError(f"{path}: the trim is set at lp = 0, the table has lp = {data.get('lp')!r}")
    source = data.get("source")
    if not isinstance(source, str) or not source.strip():
        raise ReadingError(f"{path}: names no source")
    gain_code = data.get("gain_code")
    if isinstance(gain_code, bool) or gain_code not in CODES:
        raise ReadingError(f"{path}: gain_code {gain_code!r} is not one of {list(CODES)}")
    low = number(data.get("low_hz"), f"{path}: low_hz", positive=True)
    high = number(data.get("high_hz"), f"{path}: high_hz", positive=True)
    if high <= low:
        raise ReadingError(f"{path}: high_hz is not above low_hz")
    pole_ratio = number(data.get("pole_ratio"), f"{path}: pole_ratio", positive=True)

    units = data.get("units")
    expected = [TRIM_UNITS_RESET + code for code in TRIM_CODES]
    if units != expected:
        raise ReadingError(f"{path}: units {units!r}, the trim field gives {expected}")
    edges = column(data, "edge_hz", path)
    ratios = column(data, "ratio", path)
    if ratios[TRIM_CODES[-1]] >= 1:
        raise ReadingError(f"{path}: a ratio is not below 1")

    # Shape scaled to meet the run at trim 0
    shape = edge_from_ratio(ratios[0], pole_ratio, low, high)
    if not 0 < shape < math.inf:
        raise ReadingError(f"{path}: the ratio at trim 0 lies beyond the shape's reach")
    correction = edges[0] / shape
    if abs(correction - 1) > SHAPE_LIMIT:
        raise ReadingError(f"{path}: the edge at trim 0 lies {100 * (correction - 1):+.2f} % from the "
                           f"two-pole shape at its ratio, more than {100 * SHAPE_LIMIT:g} %")
    return TrimTable(gain_code, low, high, pole_ratio, dict(zip(TRIM_CODES, units)), edges, ratios,
                     correction, source.strip(), setting_edges(data, path))


def load_bus_response(path=BUS_TABLE):
    """{corner: (least, most)} of the bus's 10 kHz over 1 kHz in dB: the buffer and its load."""
    data = read_toml(path, "bus response table")
    if data.get("unit") != "dB":
        raise ReadingError(f"{path}: needs unit dB")
    low = number(data.get("low_hz"), f"{path}: low_hz", positive=True)
    high = number(data.get("high_hz"), f"{path}: high_hz", positive=True)
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise ReadingError(f"{path}: no corner")
    table = {}
    for corner, entry in corners.items():
        if not isinstance(entry, dict):
            raise ReadingError(f"{path}: corner {corner} is not a table")
        bounds = []
        for key in ("buffer_db", "load_db"):
            pair = entry.get(key)
            if not isinstance(pair, list) or len(pair) != 2:
                raise ReadingError(f"{path}: {corner} {key} needs its least and most value")
            least, most = (number(value, f"{path}: {corner} {key}") for value in pair)
            if least > most or max(abs(least), abs(most)) > BUS_LIMIT_DB:
                raise ReadingError(f"{path}: {corner} {key} {pair} is not a range within "
                                   f"±{BUS_LIMIT_DB:g} dB")
            bounds.append((least, most))
        table[corner] = (bounds[0][0] + bounds[1][0], bounds[0][1] + bounds[1][1])
    return BusResponse(low, high, table)


def bus_correction(bus, corner=None):
    """The middle of the bus response at the corner, or over every corner, and half its width, dB."""
    if corner is not None:
        if corner not in bus.corners:
            raise ReadingError(f"the bus response table has no corner {corner}")
        least, most = bus.corners[corner]
    else:
        least = min(pair[0] for pair in bus.corners.values())
        most = max(pair[1] for pair in bus.corners.values())
    return (least + most) / 2, (most - least) / 2


# ---------------------------------------------------------------- lowpass trim

def best_trim(untrimmed_hz, table):
    """The trim code whose predicted edge lies nearest EDGE_TARGET_HZ in log terms."""
    if untrimmed_hz == math.inf:
        return TRIM_CODES[0]
    if untrimmed_hz <= 0:
        return TRIM_CODES[-1]
    return min(TRIM_CODES, key=lambda code: (
        abs(math.log(untrimmed_hz * table.factor(code) / EDGE_TARGET_HZ)), abs(code)))


def best_low_trim(scale, table):
    """The trim code whose s (8 + t)/8 lies nearest 1 in log terms, the smaller |t| on a tie.

    The distance is rounded, so a tie in exact terms goes to the smaller |t|
    whatever the last bits of the product.
    """
    if scale == math.inf:
        return TRIM_CODES[0]
    if scale <= 0:
        return TRIM_CODES[-1]
    return min(TRIM_CODES, key=lambda code: (
        round(abs(math.log(scale * table.output_factor(code))), 12), abs(code)))


def lower_settings(scale, table, stated=0.0):
    """Code, factor, predicted edges and reason at lp = 1 to 3 from the part's scale."""
    code = best_low_trim(scale, table)
    factor = scale * table.output_factor(code)
    edges = tuple(factor * table.lp_edge_hz[lp] for lp in LOWER_SETTINGS)
    if not 0 < scale < math.inf:
        return code, factor, edges, ("the edge reading gives no finite scale, so the lower settings "
                                     "are beyond the trim's reach")
    misses = []
    for lp, edge in zip(LOWER_SETTINGS, edges):
        bottom, top = setting_window(lp)
        window = f"{bottom:g} to {top:g} Hz"
        if not bottom <= edge <= top:
            misses.append(f"lp {lp} edge {edge:.0f} Hz at trim code {code:+d}, outside {window}")
        elif edge * (1 - stated) < bottom or edge * (1 + stated) > top:
            misses.append(f"lp {lp} edge {edge:.0f} Hz at trim code {code:+d} lies within its stated "
                          f"error of {100 * stated:.2f} % of the {window} window")
    return code, factor, edges, "; ".join(misses)


def edge_slope(ratio, table):
    """d ln f_e / d ln r at the reading."""
    step = 1e-4
    above = table.edge(ratio * math.exp(step))
    below = table.edge(ratio * math.exp(-step))
    if not 0 < below < above < math.inf:
        return math.inf
    return math.log(above / below) / (2 * step)


def trim_step(edge, buffer_gain, table, bus, densities, corner=None):
    """Edge at trim 0 from the edge readings, the trim code that centres it, and its verdict."""
    if not isinstance(edge, EdgeReadings):
        raise ReadingError("no edge readings")
    if isinstance(edge.code, bool) or edge.code != table.gain_code:
        raise ReadingError(f"edge readings at gain code {edge.code!r}, the trim table's run is at "
                           f"code {table.gain_code}")
    for name, value, known in (("low", edge.low_hz, table.low_hz), ("high", edge.high_hz, table.high_hz)):
        number(value, f"edge {name} tone frequency", positive=True)
        if not math.isclose(value, known, rel_tol=1e-9):
            raise ReadingError(f"edge {name} tone at {value:g} Hz, the trim table's at {known:g} Hz")
    if not (math.isclose(bus.low_hz, table.low_hz, rel_tol=1e-9)
            and math.isclose(bus.high_hz, table.high_hz, rel_tol=1e-9)):
        raise ReadingError(f"the bus response is at {bus.low_hz:g} and {bus.high_hz:g} Hz, the trim "
                           f"table at {table.low_hz:g} and {table.high_hz:g} Hz")
    density_p, density_n = bus_densities(densities, edge.code, corner)

    # Differential amplitude and its spread at each tone
    amplitudes, spreads = [], []
    for name, frequency, origin, record_p, record_n in (
            ("low", edge.low_hz, edge.low_origin, edge.outp_low, edge.outn_low),
            ("high", edge.high_hz, edge.high_origin, edge.outp_high, edge.outn_high)):
        label = f"edge {frequency:g} Hz"
        number(origin, f"{label} tone origin")
        fit_p, shape_p = tone_fit(record_p, f"{label} outp tone", frequency, origin)
        fit_n, shape_n = tone_fit(record_n, f"{label} outn tone", frequency, origin)
        tone_p, tone_n = fit_p / buffer_gain, fit_n / buffer_gain
        amplitude = abs(tone_p - tone_n)
        if not amplitude > 0:
            raise ReadingError(f"{label}: no tone at the outputs")
        amplitudes.append(amplitude)
        spreads.append(amplitude_sigma(tone_p, tone_n, shape_p, shape_n, density_p, density_n) / amplitude)
    ratio_read = amplitudes[1] / amplitudes[0]
    low, high = EDGE_RATIO_RANGE
    if not low <= ratio_read <= high:
        raise ReadingError(f"the {edge.high_hz:g} Hz tone reads {ratio_read:.4g} of the "
                           f"{edge.low_hz:g} Hz one, outside {low:g} to {high:g}")

    # Edge at trim 0
    bus_db, bus_half_db = bus_correction(bus, corner)
    ratio = ratio_read / 10 ** (bus_db / 20)
    untrimmed = table.edge(ratio)
    slope = edge_slope(ratio, table)
    sigma = slope * math.hypot(*spreads)
    stated = NOISE_SIGMAS * sigma + slope * bus_half_db * math.log(10) / 20 + SHAPE_ERROR

    # Code and verdict
    trim = best_trim(untrimmed, table)
    trimmed = untrimmed * table.factor(trim)
    bottom, top = EDGE_WINDOW_HZ
    window = f"{bottom:g} to {top:g} Hz"
    reason = ""
    if not 0 < untrimmed < math.inf:
        reason = (f"the {edge.high_hz:g} Hz tone reads {ratio:.4f} of the {edge.low_hz:g} Hz one, "
                  f"an edge beyond the two-pole shape's reach and so beyond the trim's")
    elif not bottom <= trimmed <= top:
        reason = (f"edge {untrimmed:.0f} Hz at trim 0 and {trimmed:.0f} Hz at the nearest trim code "
                  f"{trim:+d}, outside {window}")
    elif trimmed * (1 - stated) < bottom or trimmed * (1 + stated) > top:
        reason = (f"edge {trimmed:.0f} Hz at trim code {trim:+d} lies within its stated error of "
                  f"{100 * stated:.2f} % of the {window} window; the part is rejected")

    # Code and verdict at the lower settings
    scale = untrimmed / table.edge_hz[0]
    trim_low, low_factor, low_edges, low_reason = lower_settings(scale, table, stated)
    return TrimResult(edge.code, ratio_read, bus_db, ratio, untrimmed, trim, trimmed, sigma, stated, reason,
                      scale, trim_low, low_factor, low_edges, low_reason)


def evaluate_part(readings, corner=None, densities=None, trims=None, bus=None):
    """Gain and offset verdict and the lowpass trim of one part. Raises ReadingError on any bad reading."""
    table = load_densities() if densities is None else densities
    gains = evaluate(readings, corner, table)
    if readings.edge is None:
        raise ReadingError("the reading set holds no edge readings for the lowpass trim")
    trims = load_trim_table() if trims is None else trims
    bus = load_bus_response() if bus is None else bus
    return PartVerdict(gains, trim_step(readings.edge, gains.buffer_gain, trims, bus, table, corner))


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


EDGE_KEYS = {"code", "low_hz", "high_hz", "low_origin", "high_origin",
             "outp_low", "outn_low", "outp_high", "outn_high"}
EDGE_RECORDS = ("outp_low", "outn_low", "outp_high", "outn_high")


def edge_from(entry):
    if not isinstance(entry, dict) or set(entry) != EDGE_KEYS:
        raise ReadingError(f"the edge entry needs exactly {', '.join(sorted(EDGE_KEYS))}")
    records = {key: record_from(entry[key], f"edge {key}") for key in EDGE_RECORDS}
    return EdgeReadings(entry["code"], **records, low_hz=entry["low_hz"], high_hz=entry["high_hz"],
                        low_origin=entry["low_origin"], high_origin=entry["high_origin"])


def from_dict(data):
    known = {"vcm_levels", "vcm_readings", "codes", "tone_hz", "tone_origin", "source", "edge"}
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
                      data.get("source", ""), edge_from(data["edge"]) if "edge" in data else None)


def to_dict(readings):
    def record(item):
        return {"time": item.time.tolist(), "value": item.value.tolist()}
    edge = readings.edge
    extra = {} if edge is None else {"edge": {
        "code": edge.code, "low_hz": edge.low_hz, "high_hz": edge.high_hz,
        "low_origin": edge.low_origin, "high_origin": edge.high_origin,
        **{key: record(getattr(edge, key)) for key in EDGE_RECORDS}}}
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
        **extra,
    }


# ---------------------------------------------------------------- command line

def figures(part):
    verdict, trim = part.gains, part.trim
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
              ("edge_ratio_read", f"{trim.ratio_read:.6f}"),
              ("edge_bus_db", f"{trim.bus_db:.5f}"),
              ("edge_untrimmed_hz", f"{trim.untrimmed_hz:.1f}"),
              ("edge_sigma_pct", f"{100 * trim.sigma:.3f}"),
              ("edge_error_stated_pct", f"{100 * trim.stated_error:.3f}"),
              ("lp_trim", f"{trim.trim}"),
              ("lp_trim_field", f"{trim.field()}"),
              ("edge_trimmed_hz", f"{trim.trimmed_hz:.1f}"),
              ("edge_scale", f"{trim.scale:.5f}"),
              ("lp_trim_low", f"{trim.trim_low}"),
              ("lp_trim_low_field", f"{trim.low_field()}"),
              ("edge_low_factor", f"{trim.low_factor:.5f}")]
    lines += [(f"edge_lp{lp}_hz", f"{edge:.1f}") for lp, edge in zip(LOWER_SETTINGS, trim.low_edge_hz)]
    lines += [("gain_offset_pass", "1" if verdict.passed else "0"),
              ("trim_pass", "1" if trim.passed() else "0"),
              ("trim_low_pass", "1" if trim.low_passed() else "0"),
              ("pass", "1" if part.passed else "0")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester.procedure",
                                     description="Verdict and lowpass trim of a part from a reading set.")
    parser.add_argument("readings", help="reading set, JSON")
    parser.add_argument("--corner", help="state the errors from this corner's densities and bus response "
                                         "(default: the worst corner at each code, every corner's bus)")
    parser.add_argument("--densities", default=str(DENSITY_TABLE), help="noise density table")
    parser.add_argument("--trim-table", default=str(TRIM_TABLE), help="lowpass trim table")
    parser.add_argument("--bus-response", default=str(BUS_TABLE), help="bus response table")
    options = parser.parse_args(argv)
    try:
        part = evaluate_part(load(options.readings), options.corner, load_densities(options.densities),
                             load_trim_table(options.trim_table), load_bus_response(options.bus_response))
    except ReadingError as error:
        print(f"tester: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(part):
        print(f"{name} = {value}")
    for note in part.notes:
        print(f"tester: note: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
