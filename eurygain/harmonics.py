# ============================================================================
# harmonics.py
# THD, gain and common-mode ripple from a transient
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

# ---------------------------------------------------------------- settings

HIGHEST_HARMONIC       = 9
MIN_STEPS_PER_HARMONIC = 20
MIN_POINTS_PER_PERIOD  = 512
MAX_POINTS_PER_PERIOD  = 65536
GRID_TOLERANCE         = 1e-3     # of a step
WINDOW_TOLERANCE       = 1e-6     # of a period
RATIO_FLOOR            = 1e-15    # -300 dB
ZERO_AMPLITUDE         = 1e-9     # of the column's largest magnitude

SCALE_FACTORS = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

SPICE_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
    re.IGNORECASE,
)


class MeasurementError(Exception):
    pass


# ---------------------------------------------------------------- reading wrdata

@dataclass
class Wrdata:
    path:       Path
    paired:     bool
    header:     bool
    names:      list | None
    time:       np.ndarray
    vectors:    np.ndarray
    rows:       int
    duplicates: int

    def describe(self):
        columns = self.vectors.shape[0] * (2 if self.paired else 1) + (0 if self.paired else 1)
        form = "a time column per vector" if self.paired else "one time column"
        header = "with a header" if self.header else "without a header"
        return f"{columns} columns, {form}, {header}, {self.rows} rows"

    def column(self, selector):
        """Return (label, values) for a 1-based vector index or a header name."""
        count = self.vectors.shape[0]
        if selector.isdigit():
            index = int(selector)
            if not 1 <= index <= count:
                raise MeasurementError(
                    f"{self.path}: column {index} asked for, the file holds vectors 1 to {count}")
            label = self.names[index - 1] if self.names else f"vector {index}"
            return label, self.vectors[index - 1]
        if not self.names:
            raise MeasurementError(
                f"{self.path}: column '{selector}' asked for by name, the file has no usable header")
        matches = [i for i, name in enumerate(self.names) if name.lower() == selector.lower()]
        if len(matches) != 1:
            listed = ", ".join(self.names)
            raise MeasurementError(
                f"{self.path}: no single column named '{selector}' (the header names {listed})")
        return self.names[matches[0]], self.vectors[matches[0]]


def to_float(token):
    try:
        return float(token)
    except ValueError:
        return None


def is_header(line):
    return all(to_float(token) is None for token in line.split())


def header_names(line, columns, paired):
    tokens = line.split()
    if paired:
        groups = []
        for token in tokens:
            if token == tokens[0]:
                groups.append([])
            else:
                groups[-1].append(token)
        if len(groups) == columns // 2 and all(groups):
            return [" ".join(group) for group in groups]
        return None
    if len(tokens) == columns:
        return tokens[1:]

    # Names holding spaces: ngspice pads every field to 16 characters after one leading space.
    fields = [line[1 + 16 * i: 1 + 16 * (i + 1)].strip() for i in range(columns)]
    if all(fields) and not line[1 + 16 * columns:].strip():
        return fields[1:]
    return None


def read_wrdata(path, least_vectors=2, needs="an output and a reference"):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    header = None
    rows = []
    width = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        values = [to_float(token) for token in line.split()]
        if None in values:
            if header is None and not rows and is_header(line):
                header = line
                continue
            shown = line.strip()[:60]
            raise MeasurementError(f"{path}: line {number} is not numeric ('{shown}')")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise MeasurementError(
                f"{path}: line {number} has {len(values)} columns, earlier lines have {width}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)

    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    if width < least_vectors + 1:
        raise MeasurementError(
            f"{path}: {width} columns, {needs} need at least {least_vectors + 1}")
    table = np.array(rows).T

    # Column form
    if header is not None:
        tokens = header.split()
        scale = tokens[0]
        paired = width % 2 == 0 and tokens.count(scale) == width // 2
    else:
        paired = width % 2 == 0 and all(np.array_equal(table[0], table[i]) for i in range(2, width, 2))
    if paired:
        for i in range(2, width, 2):
            if not np.array_equal(table[0], table[i]):
                raise MeasurementError(
                    f"{path}: time column {i + 1} differs from column 1")
        vectors = table[1::2]
    else:
        vectors = table[1:]
    names = header_names(header, width, paired) if header is not None else None
    time = table[0]

    # Time order
    steps = np.diff(time)
    backwards = np.flatnonzero(steps < 0)
    if backwards.size:
        raise MeasurementError(f"{path}: time goes backwards at data row {backwards[0] + 2}")

    # wrdata prints nine digits, so two close time points can print as one time. Only the later
    # sample is kept because the spline needs strictly increasing times.
    keep = np.append(steps > 0, True)
    duplicates = int(np.count_nonzero(~keep))
    return Wrdata(path, paired, header is not None, names, time[keep], vectors[:, keep],
                  len(rows), duplicates)


# ---------------------------------------------------------------- measurement

@dataclass
class Measurement:
    vout_pk:        float
    vout_phase_deg: float
    vin_pk:         float
    vin_phase_deg:  float
    gain_db:        float
    gain_err_db:    float
    phase_deg:      float
    thd_db:         float
    hd_db:          dict
    resampled:      bool
    points:         int
    cm_2k_mv:       float | None = None
    cm_pp_mv:       float | None = None

    def figures(self):
        return [
            ("vout_pk",        f"{self.vout_pk:.6g}"),
            ("vout_phase_deg", fixed(self.vout_phase_deg, 3)),
            ("vin_pk",         f"{self.vin_pk:.6g}"),
            ("vin_phase_deg",  fixed(self.vin_phase_deg, 3)),
            ("gain_db",        fixed(self.gain_db, 4)),
            ("gain_err_db",    fixed(self.gain_err_db, 4)),
            ("phase_deg",      fixed(self.phase_deg, 3)),
            ("thd_db",         fixed(self.thd_db, 4)),
            ("hd2_db",         fixed(self.hd_db[2], 4)),
            ("hd3_db",         fixed(self.hd_db[3], 4)),
        ] + ([] if self.cm_2k_mv is None else [
            ("cm_2k_mv",       fixed(self.cm_2k_mv, 4)),
            ("cm_pp_mv",       fixed(self.cm_pp_mv, 4)),
        ])


def to_db(ratio):
    return 20.0 * math.log10(max(ratio, RATIO_FLOOR))


def wrap_degrees(angle):
    wrapped = math.degrees(angle) % 360.0
    return wrapped - 360.0 if wrapped > 180.0 else wrapped


def fixed(value, digits):
    """Print with fixed decimals, without the sign of a value that rounds to zero."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def resample(time, vectors, start, period, periods):
    stop = start + periods * period
    tolerance = WINDOW_TOLERANCE * period
    if start < time[0] - tolerance:
        raise MeasurementError(
            f"window starts at {start:.6g} s, before the first sample at {time[0]:.6g} s")
    if stop > time[-1] + tolerance:
        raise MeasurementError(
            f"window ends at {stop:.6g} s, after the last sample at {time[-1]:.6g} s")

    # Steps inside the window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    steps = np.diff(time[first:last + 1])
    harmonic_period = period / HIGHEST_HARMONIC
    largest = steps.max() if steps.size else math.inf
    if largest * MIN_STEPS_PER_HARMONIC > harmonic_period * (1.0 + GRID_TOLERANCE):
        raise MeasurementError(
            f"largest time step in the window is {largest:.4g} s, which gives fewer than "
            f"{MIN_STEPS_PER_HARMONIC} samples per period of harmonic {HIGHEST_HARMONIC} "
            f"(step at most {harmonic_period / MIN_STEPS_PER_HARMONIC:.4g} s)")

    # Grid
    step = (time[last] - time[first]) / (last - first)
    uniform = np.all(np.abs(steps - step) <= GRID_TOLERANCE * step)
    per_period = period / step
    offset = (start - time[first]) / step
    aligned = (uniform
               and abs(per_period - round(per_period)) <= GRID_TOLERANCE
               and min(abs(offset), abs(1.0 - offset)) <= GRID_TOLERANCE)
    if aligned:
        points = int(round(per_period))
    else:
        points = max(MIN_POINTS_PER_PERIOD, math.ceil(2.0 * per_period))
        points = min(points, MAX_POINTS_PER_PERIOD)

    # Spline over the window and three samples either side
    low = max(first - 3, 0)
    high = min(last + 4, time.size)
    spline = CubicSpline(time[low:high], vectors[:, low:high], axis=1)
    grid = start + np.arange(periods * points) * (period / points)
    return spline(grid), not aligned, points


def measure(time, out, ref, f0, start, periods, nominal_db, cm=None):
    if not f0 > 0:
        raise MeasurementError(f"f0 must be positive, got {f0}")
    if periods < 1:
        raise MeasurementError(f"periods must be at least 1, got {periods}")
    period = 1.0 / f0
    columns = [out, ref] if cm is None else [out, ref, cm]
    samples, resampled, points = resample(
        np.asarray(time, float), np.vstack(columns).astype(float), start, period, periods)
    cm_pp = None if cm is None else float(np.ptp(samples[2]))

    # Harmonics: bin k * periods of the window is exactly harmonic k
    samples = samples - samples.mean(axis=1, keepdims=True)
    spectrum = np.fft.rfft(samples, axis=1) * (2.0 / samples.shape[1])
    bins = [k * periods for k in range(1, HIGHEST_HARMONIC + 1)]
    out_lines = spectrum[0, bins]
    ref_lines = spectrum[1, bins]

    vout = abs(out_lines[0])
    vin = abs(ref_lines[0])
    for label, amplitude, column in (("reference", vin, ref), ("output", vout, out)):
        if amplitude == 0 or amplitude <= ZERO_AMPLITUDE * np.max(np.abs(column)):
            raise MeasurementError(f"the {label} has no component at {f0:.6g} Hz")

    ratios = np.abs(out_lines[1:]) / vout
    hd_db = {k: to_db(ratio) for k, ratio in zip(range(2, HIGHEST_HARMONIC + 1), ratios)}
    gain_db = 20.0 * math.log10(vout / vin)
    cm_2k = None if cm is None else float(abs(spectrum[2, 2 * periods]))
    return Measurement(
        vout_pk=vout,
        vout_phase_deg=wrap_degrees(np.angle(out_lines[0])),
        vin_pk=vin,
        vin_phase_deg=wrap_degrees(np.angle(ref_lines[0])),
        gain_db=gain_db,
        gain_err_db=gain_db - nominal_db,
        phase_deg=wrap_degrees(np.angle(out_lines[0] / ref_lines[0])),
        thd_db=to_db(math.sqrt(float(np.sum(ratios ** 2)))),
        hd_db=hd_db,
        resampled=resampled,
        points=points,
        cm_2k_mv=None if cm is None else 1e3 * cm_2k,
        cm_pp_mv=None if cm is None else 1e3 * cm_pp,
    )


# ---------------------------------------------------------------- command line

def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE_FACTORS[match.group(2).lower()]
    return value


def whole_count(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of periods")
    return int(text)


def parser():
    arguments = argparse.ArgumentParser(
        prog="python3 -m eurygain.harmonics",
        description="THD and gain at f0 from an ngspice wrdata file.",
    )
    arguments.add_argument("file", help="wrdata file")
    arguments.add_argument("--f0", type=spice_number, required=True, help="fundamental, Hz")
    arguments.add_argument("--start", type=spice_number, required=True, help="window start, s")
    arguments.add_argument("--periods", type=whole_count, required=True,
                           help="window length in periods of f0")
    arguments.add_argument("--nominal-db", type=float, required=True,
                           help="expected gain, dB")
    arguments.add_argument("--out", default="1", help="output vector, 1-based index or name")
    arguments.add_argument("--ref", default="2", help="reference vector, 1-based index or name")
    arguments.add_argument("--cm", help="common-mode vector, 1-based index or name; adds its "
                                        "amplitude at 2 f0 and its peak-to-peak over the window")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        data = read_wrdata(options.file)
        out_label, out = data.column(options.out)
        ref_label, ref = data.column(options.ref)
        cm_label, cm = data.column(options.cm) if options.cm else (None, None)
    except MeasurementError as error:
        print(f"harmonics: error: {error}", file=sys.stderr)
        return 1
    try:
        result = measure(data.time, out, ref, options.f0, options.start, options.periods,
                         options.nominal_db, cm)
    except MeasurementError as error:
        print(f"harmonics: error: {data.path}: {error}", file=sys.stderr)
        return 1

    grid = (f"resampled to {result.points} points a period" if result.resampled
            else f"uniform grid of {result.points} points a period used as is")
    merged = f", {data.duplicates} repeated times merged" if data.duplicates else ""
    common = f", common mode {cm_label}" if cm_label else ""
    print(f"harmonics: {data.path} read as {data.describe()}{merged}, "
          f"output {out_label}, reference {ref_label}{common}, {grid}")
    for name, value in result.figures():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
