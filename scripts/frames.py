#!/usr/bin/env python3
# ============================================================================
# frames.py
# Register pin sources and step pacing from the frame table
# ============================================================================

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "benches" / "frames.toml"
sys.path.insert(0, str(ROOT))

from eurygain import register_map                                  # noqa: E402
from eurygain.register_map import MapError                         # noqa: E402

try:
    MAP = register_map.load()
except MapError as error:
    sys.exit(f"frames: error: {error}")

# ---------------------------------------------------------------- frame timing

BITS           = MAP.width
RESET_US       = 2.0                            # rst_n released
SCLK_DELAY_US  = 0.5                            # first rising sclk after csn falls
SCLK_PERIOD_US = 1.0
CSN_HIGH_US    = (BITS + 1) * SCLK_PERIOD_US    # csn rises a period after the last falling sclk
FRAME_GAP_US   = 1.0                            # least idle time between frames
EDGE_NS        = 20.0
SERIES_OHM     = 100

# ---------------------------------------------------------------- pacing

PACE_STEP_NS   = 0.5
PACE_WINDOW_NS = 30.0
PACE_LEVEL     = 1e-3
PACE_STEP_MAX_NS   = 1.0     # longest step allowed while the register is clocked
PACE_WINDOW_MAX_NS = 100.0   # well inside the 500 ns between sclk edges

TIME_RESOLUTION_NS = 0.1
POINTS_PER_LINE    = 6
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")

# ---------------------------------------------------------------- register models
# cells: the kit-cell netlist at transistor level, pins driven through
# SERIES_OHM with EDGE_NS edges and the step paced. event: the register's
# Verilog in ngspice's d_cosim, pins driven by a digital source.
REGISTERS = ("cells", "event")
EVENT_PINS = ("rst_n", "sclk", "csn", "sdi")


class FrameError(Exception):
    pass


@dataclass
class Frame:
    start_us: float
    word:     int
    tone_hz:  float | None = None    # a bench's own mark, sent nowhere

    def bits(self):
        """Bit values in the order sent, MSB first."""
        return [(self.word >> (BITS - 1 - index)) & 1 for index in range(BITS)]

    def fields(self):
        return MAP.decode(self.word)

    def text(self):
        return MAP.word_text(self.word)

    def end_us(self):
        return self.start_us + CSN_HIGH_US + EDGE_NS * 1e-3


@dataclass
class Bench:
    name:       str
    frames:     list
    data_scale: str | None
    pace_step_ns:   float = PACE_STEP_NS
    pace_window_ns: float = PACE_WINDOW_NS
    register:   str = "cells"

    def event_driven(self):
        return self.register == "event"


# ---------------------------------------------------------------- table

def whole_tenths_ns(value_us):
    tenths = value_us * 1e3 / TIME_RESOLUTION_NS
    return abs(tenths - round(tenths)) <= 1e-6 * max(1.0, abs(tenths))


def read_frame(name, index, entry):
    """A frame from its start and the register fields that it sets by name."""
    where = f"{name} frame {index + 1}"
    if not isinstance(entry, dict) or "start_us" not in entry:
        raise FrameError(f"{where}: needs start_us and the fields it sets")
    start = entry["start_us"]
    if isinstance(start, bool) or not isinstance(start, (int, float)) or not math.isfinite(start):
        raise FrameError(f"{where}: start_us is not a number")
    if not whole_tenths_ns(start):
        raise FrameError(f"{where}: start_us {start} is not a whole number of 0.1 ns")
    tone = entry.get("tone_hz")
    if tone is not None and (isinstance(tone, bool) or not isinstance(tone, (int, float))
                             or not math.isfinite(tone) or tone <= 0):
        raise FrameError(f"{where}: tone_hz is not a positive number")
    values = {key: value for key, value in entry.items() if key not in ("start_us", "tone_hz")}
    try:
        word = MAP.encode(values)
    except MapError as error:
        raise FrameError(f"{where}: {error}") from None
    return Frame(float(start), word, None if tone is None else float(tone))


def read_bench(name, entry):
    if not NAME.match(name):
        raise FrameError(f"bench name '{name}' is not a SPICE-safe name")
    if not isinstance(entry, dict):
        raise FrameError(f"{name}: not a table")
    unknown = set(entry) - {"frames", "data_scale", "pace_step_ns", "pace_window_ns", "register"}
    if unknown:
        raise FrameError(f"{name}: unknown keys {', '.join(sorted(unknown))}")
    register = entry.get("register", "cells")
    if register not in REGISTERS:
        raise FrameError(f"{name}: register must be one of {', '.join(REGISTERS)}, not {register!r}")
    if register == "event":
        if {"pace_step_ns", "pace_window_ns"} & set(entry):
            raise FrameError(f"{name}: an event-driven register takes no pacing")
        if "data_scale" in entry:
            raise FrameError(f"{name}: an event-driven register's sdi has no level to scale")
    frames = entry.get("frames")
    if not isinstance(frames, list) or not frames:
        raise FrameError(f"{name}: no frames")
    frames = [read_frame(name, index, item) for index, item in enumerate(frames)]
    scale = entry.get("data_scale")
    if scale is not None and (not isinstance(scale, str) or not NAME.match(scale)):
        raise FrameError(f"{name}: data_scale must name a parameter")
    step, window = read_pacing(name, entry)

    # Order and spacing
    if frames[0].start_us < RESET_US + FRAME_GAP_US:
        raise FrameError(f"{name}: frame 1 starts at {frames[0].start_us:g} us, "
                         f"before rst_n is released at {RESET_US:g} us and settled")
    for index, (earlier, later) in enumerate(zip(frames, frames[1:]), start=2):
        if later.start_us < earlier.end_us() + FRAME_GAP_US:
            raise FrameError(f"{name}: frame {index} starts at {later.start_us:g} us, "
                             f"before frame {index - 1} has ended and idled {FRAME_GAP_US:g} us")
    return Bench(name, frames, scale, step, window, register)


def read_pacing(name, entry):
    """Pacing step and window in ns, the module's defaults where the entry gives none."""
    values = []
    for key, default in (("pace_step_ns", PACE_STEP_NS), ("pace_window_ns", PACE_WINDOW_NS)):
        value = entry.get(key, default)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FrameError(f"{name}: {key} is not a number")
        if not whole_tenths_ns(value * 1e-3) or value <= 0:
            raise FrameError(f"{name}: {key} {value} is not a positive whole number of 0.1 ns")
        values.append(float(value))
    step, window = values
    if step > PACE_STEP_MAX_NS:
        raise FrameError(f"{name}: pace_step_ns {step:g} is longer than {PACE_STEP_MAX_NS:g} ns")
    if window < EDGE_NS or window > PACE_WINDOW_MAX_NS:
        raise FrameError(f"{name}: pace_window_ns {window:g} must cover the {EDGE_NS:g} ns edge "
                         f"and stay within {PACE_WINDOW_MAX_NS:g} ns")
    count = window / step
    if abs(count - round(count)) > 1e-9:
        raise FrameError(f"{name}: pace_window_ns {window:g} is not a whole number of steps")
    return step, window


def load(path=TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise FrameError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FrameError(f"{path}: {error}") from None
    if not table:
        raise FrameError(f"{path}: no benches")
    benches = {}
    for name, entry in table.items():
        try:
            benches[name] = read_bench(name, entry)
        except FrameError as error:
            raise FrameError(f"{path}: {error}") from None
    return benches


# ---------------------------------------------------------------- waveforms

def sclk_edges(frame):
    """(rising, falling) start times in us of each sclk pulse."""
    return [(frame.start_us + SCLK_DELAY_US + bit * SCLK_PERIOD_US,
             frame.start_us + (bit + 1) * SCLK_PERIOD_US) for bit in range(BITS)]


def pacing_edges(bench):
    """Every time in us where rst_n, csn or sclk starts to move (sdi moves with these)."""
    edges = [RESET_US]
    for frame in bench.frames:
        edges.append(frame.start_us)
        for rising, falling in sclk_edges(frame):
            edges += [rising, falling]
        edges.append(frame.start_us + CSN_HIGH_US)
    return sorted(edges)


def steps(changes, initial):
    """PWL points (us, level) for level changes given as (start us, new level)."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points += [(time, level), (time + EDGE_NS * 1e-3, new)]
        level = new
    return points


def waveforms(bench):
    """PWL points (us, level) of each register pin, level 0 or 1."""
    reset = steps([(RESET_US, 1)], 0)
    csn = steps([(time, level) for frame in bench.frames
                 for time, level in ((frame.start_us, 0), (frame.start_us + CSN_HIGH_US, 1))], 1)
    sclk = steps([(time, level) for frame in bench.frames for rising, falling in sclk_edges(frame)
                  for time, level in ((rising, 1), (falling, 0))], 0)

    # Data changes on falling sclk, and the first bit with csn
    data = []
    for frame in bench.frames:
        bits = frame.bits()
        data += [(frame.start_us + bit * SCLK_PERIOD_US, value) for bit, value in enumerate(bits)]
        data.append((frame.start_us + BITS * SCLK_PERIOD_US, 0))
    sdi = steps(data, 0)
    return {"rst": reset, "csn": csn, "sclk": sclk, "sdi": sdi}


def pacing_points(bench):
    count = int(round(bench.pace_window_ns / bench.pace_step_ns))
    return [(edge * 1e3 + k * bench.pace_step_ns, PACE_LEVEL * (k % 2))
            for edge in pacing_edges(bench) for k in range(count + 1)]


# ---------------------------------------------------------------- SPICE text

def time_text(time_ns):
    return f"{time_ns:.1f}n"


def pwl_lines(head, points):
    fields = [f"{time_text(time)} {level}" for time, level in points]
    lines = [f"{head} pwl("]
    for index in range(0, len(fields), POINTS_PER_LINE):
        lines.append("+ " + "  ".join(fields[index:index + POINTS_PER_LINE]))
    lines.append("+ )")
    return lines


def vectors(bench):
    """d_source stimulus of the event-driven register's pins: time in s and a state each.

    Each pin changes where the pin of a kit-cell bench crosses half the supply.
    """
    changes = {}
    pins = waveforms(bench)
    for column, pin in enumerate(("rst", "sclk", "csn", "sdi")):
        points = pins[pin]
        events = [points[0]] + [((start + end) / 2, level)
                                for (start, _), (end, level) in zip(points[1::2], points[2::2])]
        for time, level in events:
            changes.setdefault(round(time * 1e3 / TIME_RESOLUTION_NS), {})[column] = level
    state = [None] * len(EVENT_PINS)
    lines = ["* time        " + "  ".join(EVENT_PINS)]
    for tenths in sorted(changes):
        for column, level in changes[tenths].items():
            state[column] = level
        if None in state:
            raise FrameError(f"{bench.name}: a pin has no level at {tenths * TIME_RESOLUTION_NS:g} ns")
        lines.append(f"{tenths * TIME_RESOLUTION_NS * 1e-9:<13.7e} " + "  ".join(f"{level}s" for level in state))
    return "\n".join(lines) + "\n"


def heading(bench, description):
    """The file's banner and the frames it sends."""
    shown = ", ".join(f"{frame.text()} at {frame.start_us:g} us" for frame in bench.frames)
    rule = "* " + "=" * 76
    return [rule, f"* {bench.name}.spice", f"* {description}", rule,
            "* Written by scripts/frames.py from benches/frames.toml; edit the table, not this file.",
            f"* Frames: {shown}."]


def render_event(bench, vector_file):
    lines = heading(bench, f"Register pins of {bench.name}, event-driven") + [
             "", "* " + "-" * 64 + " register pins",
             "* The register runs as its Verilog in d_cosim, so its serial pins are",
             "* digital nodes driven from the vector file beside this one.",
             f"aframes [{' '.join(EVENT_PINS)}] framepins",
             f'.model framepins d_source input_file="{vector_file}"']
    return "\n".join(lines) + "\n"


def render(bench, vector_file=None):
    if bench.event_driven():
        if vector_file is None:
            raise FrameError(f"{bench.name}: an event-driven register needs its vector file named")
        return render_event(bench, vector_file)
    high = f"{{vdd*{bench.data_scale}}}" if bench.data_scale else "{vdd}"
    lines = heading(bench, f"Register pins and step pacing of {bench.name}")
    if bench.data_scale:
        lines.append(f"* The sdi level is scaled by the parameter {bench.data_scale}.")

    lines += ["", "* " + "-" * 64 + " register pins"]
    for pin, source, node in (("rst", "vrst", "rst_n"), ("csn", "vcsn", "csn"),
                              ("sclk", "vsclk", "sclk"), ("sdi", "vsdi", "sdi")):
        level = {0: "0", 1: high if pin == "sdi" else "{vdd}"}
        points = [(time * 1e3, level[value]) for time, value in waveforms(bench)[pin]]
        lines += pwl_lines(f"{source:<6} {pin}src 0", points)
        lines.append(f"r{pin:<5} {pin}src {node} {SERIES_OHM}")

    lines += ["", "* " + "-" * 64 + " time-step pacing",
              "* ngspice steps over the kit's flops when it strides across a clock edge,",
              f"* so every corner of this source is a breakpoint, {bench.pace_step_ns:g} ns apart for "
              f"{bench.pace_window_ns:g} ns after each edge."]
    lines += pwl_lines("vpace  pace 0", [(time, f"{level:g}") for time, level in pacing_points(bench)])
    lines.append("rpace  pace 0 1meg")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a bench's register sources and pacing source from the frame table.")
    parser.add_argument("bench", nargs="?", help="bench name in the table")
    parser.add_argument("output", nargs="?", help="SPICE file to write")
    parser.add_argument("--table", default=str(TABLE), help="frame table (TOML)")
    parser.add_argument("--list", action="store_true", help="print the bench names and stop")
    options = parser.parse_args(argv)

    try:
        benches = load(options.table)
    except FrameError as error:
        print(f"frames: error: {error}", file=sys.stderr)
        return 1
    if options.list:
        print(" ".join(benches))
        return 0
    if not options.bench or not options.output:
        parser.error("a bench and an output file are needed")
    if options.bench not in benches:
        print(f"frames: error: no bench '{options.bench}' in {options.table} "
              f"(it holds {', '.join(benches)})", file=sys.stderr)
        return 1
    bench, output = benches[options.bench], Path(options.output)
    if bench.event_driven():
        stimulus = output.with_suffix(".vec")
        stimulus.write_text(vectors(bench))
        output.write_text(render(bench, stimulus.resolve()))
    else:
        output.write_text(render(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
