# ============================================================================
# settling.py
# Peak and settling time of transient columns
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from eurygain.harmonics import MeasurementError, read_wrdata, spice_number

FIGURE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass
class Request:
    kind:   str           # peak or settle
    name:   str
    column: str
    band:   float | None


# ---------------------------------------------------------------- measurement

def window(time, values, after):
    """Samples from the step on, with the step itself interpolated in."""
    if not time[0] <= after < time[-1]:
        raise MeasurementError(
            f"the step at {after:.6g} s is outside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    first = int(np.searchsorted(time, after, side="right"))
    at_step = float(np.interp(after, time, values))
    return np.concatenate(([after], time[first:])), np.concatenate(([at_step], values[first:]))


def peak(time, values, after):
    """Largest magnitude at or after the step."""
    _, values = window(time, values, after)
    return float(np.max(np.abs(values)))


def settling_time(time, values, after, band):
    """Time from the step until |values| stays within band to the end of the record.

    Zero when it never leaves the band after the step. A record that ends outside
    the band has not settled, which is an error.
    """
    if not band > 0:
        raise MeasurementError(f"the band must be positive, got {band:.6g}")
    time, values = window(time, values, after)
    outside = np.flatnonzero(np.abs(values) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise MeasurementError(
            f"still {abs(values[-1]):.6g} from its target at the end of the record, "
            f"{time[-1]:.6g} s, against a band of {band:.6g}")

    # Crossing of the band edge on the side the last outside sample is on
    edge = math.copysign(band, values[last])
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - after)


# ---------------------------------------------------------------- command line

def request(kind):
    def parse(text):
        name, equals, spec = text.partition("=")
        fields = spec.split(",")
        if not equals or not FIGURE_NAME.match(name) or not fields[0]:
            raise argparse.ArgumentTypeError(f"'{text}' is not NAME=COLUMN{'' if kind == 'peak' else ',BAND'}")
        unit = "_mv" if kind == "peak" else "_ms"
        if not name.endswith(unit):
            raise argparse.ArgumentTypeError(f"'{name}' must end in {unit}, the unit it is printed in")
        if kind == "peak":
            if len(fields) != 1:
                raise argparse.ArgumentTypeError(f"'{text}' is not NAME=COLUMN")
            return Request(kind, name, fields[0], None)
        if len(fields) != 2:
            raise argparse.ArgumentTypeError(f"'{text}' is not NAME=COLUMN,BAND")
        try:
            band = spice_number(fields[1])
        except argparse.ArgumentTypeError:
            raise argparse.ArgumentTypeError(f"band '{fields[1]}' in '{text}' is not a number") from None
        if not band > 0:
            raise argparse.ArgumentTypeError(f"band '{fields[1]}' in '{text}' is not positive")
        return Request(kind, name, fields[0], band)
    return parse


def parser():
    arguments = argparse.ArgumentParser(
        prog="python3 -m eurygain.settling",
        description="Peak and settling time after a step, from an ngspice wrdata file. "
                    "Columns are 1-based vector indices or header names, bands are in V.")
    arguments.add_argument("file", help="wrdata file")
    arguments.add_argument("--after", type=spice_number, required=True,
                           help="time of the step, s")
    arguments.add_argument("--peak", type=request("peak"), action="append", default=[],
                           metavar="NAME=COLUMN", help="largest |column| after the step, in mV")
    arguments.add_argument("--settle", type=request("settle"), action="append", default=[],
                           metavar="NAME=COLUMN,BAND",
                           help="time until |column| stays within BAND, in ms")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    requests = options.peak + options.settle
    if not requests:
        parser().error("nothing to measure: give --peak or --settle")
    names = [item.name for item in requests]
    if len(set(names)) != len(names):
        parser().error("a figure name is given twice")

    try:
        data = read_wrdata(options.file, least_vectors=1, needs="a time and a vector")
    except MeasurementError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1

    # Each figure stands alone, so one that cannot be measured still fails the run
    # without hiding the others.
    print(f"settling: {data.path} read as {data.describe()}, step at {options.after:.6g} s")
    failed = 0
    for item in requests:
        try:
            label, values = data.column(item.column)
            if item.kind == "peak":
                value = peak(data.time, values, options.after)
            else:
                value = settling_time(data.time, values, options.after, item.band)
        except MeasurementError as error:
            print(f"settling: error: {data.path}: {item.name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{item.name} = {1e3 * value + 0.0:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
