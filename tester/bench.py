# ============================================================================
# bench.py
# Tester against direct verdict, one mismatch sample
# ============================================================================

import argparse
import importlib.util
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eurygain import netlist
from eurygain.harmonics import MeasurementError, read_wrdata
from tester import procedure
from tester.procedure import CodeReadings, EdgeReadings, ReadingError, ReadingSet, Record

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "tester.sp"
DIRECT_BODY = ROOT / "benches" / "tester_direct.sp"
TABLE = ROOT / "benches" / "frames.toml"
REGISTER = ROOT / "benches" / "ctrl_cosim.spice"
RESET_REGISTER = ROOT / "benches" / "ctrl_static.spice"
REGISTER_SOURCES = [ROOT / "benches" / "ctrl_cosim.sv", ROOT / "rtl" / "eurygain_ctrl.sv"]
REGISTER_INCLUDES = [ROOT / "rtl"]
REGISTER_IMAGE = "ctrl_cosim.vvp"

# ---------------------------------------------------------------- procedure timing

FAST_LEAST_S     = 3e-3      # fast set this long at each code
WAIT_LEAST_S     = 100e-3    # from clearing fast to the first reading
GUARD_S          = 10e-6     # a window ends this long before the next frame
DC_WINDOW_S      = 1e-3
TONE_PERIODS     = procedure.TONE_PERIODS
BUS_SETTLE_S     = 0.5e-3    # least time from a frame's end to its window
TONE_SETTLE_S    = 1e-3      # least time from the tone's start to a tone window
GATE_EDGE_S      = 1e-6
TONE_STEP_S      = 250e-6    # breakpoint spacing while the 1 kHz tone is on
EDGE_PERIODS     = 5         # 10 kHz tone; each period costs about 50 time points
EDGE_SETTLE_S    = 0.2e-3    # least time from the 10 kHz tone's start to its window
EDGE_STEP_S      = 10e-6     # breakpoint spacing while the 10 kHz tone is on
EDGE_CODE        = 0         # gain code of the edge readings, the trim table's
TONE_OUTPUT_PEAK = procedure.TONE_OUTPUT_PEAK_V
VCM_BELOW_VDD_V  = 0.6       # nominal vcm, the board's level
VCM_SHIFT_V      = -0.05     # second vcm level, from nominal

# ---------------------------------------------------------------- run checks

LOGIC_HIGH       = 0.8       # of vdd
LOGIC_LOW        = 0.2
SAME_DRAW_UV     = 10.0      # direct and transient operating points at code 0

# A live channel at rest: vbp at least this far below vdd, amp's common mode
# this near vcm and the vdd current inside this range.
LIVE_VBP_HEADROOM_V = 0.3
LIVE_CM_V           = 0.1
LIVE_IDD_UA         = (1.0, 20.0)
START = re.compile(r"^(start_vbp_v|start_cm_v|start_idd_ua) = (\S+)\s*$")
COLUMNS = ["atb", "outp", "outn", "vcmsrc", "fast", "short", "sel_outp", "sel_outn", "sel_vcm",
           "en1", "en2", "en4"]
BUSES = {1: "outp", 2: "outn", 3: "vcm"}
DIRECT_NAMES = ("gain_db", "diff_v", "outp_v", "outn_v", "vbp_headroom_v", "amp_cm_v", "idd_ua")
DIRECT = re.compile(rf"^direct_({'|'.join(DIRECT_NAMES)})_code([0-3]) = (\S+)\s*$")
DIRECT_EDGE = re.compile(r"^(direct_edge_hz|direct_edge_ratio) = (\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def load_frames_module():
    spec = importlib.util.spec_from_file_location("frames", ROOT / "scripts" / "frames.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


frames = load_frames_module()


# ---------------------------------------------------------------- plan from the frame table

@dataclass
class Window:
    kind:     str              # dc, tone or vcm
    bus:      str
    code:     int
    start:    float
    stop:     float
    expected: dict
    level:    int = 0          # vcm windows: 0 nominal, 1 shifted


@dataclass
class Plan:
    windows:  list
    gates:    list             # (on, off, peak per pin, tone) in s, s, V, Hz
    shift_at: float
    stop:     float
    frames:   list = field(default_factory=list)


def expected_logic(state):
    code, bus = state["ovr_code"], state["bus_sel"]
    return {"fast": state["fast"], "short": state["short"], "sel_outp": int(bus == 1),
            "sel_outn": int(bus == 2), "sel_vcm": int(bus == 3), "en1": int(code != 0),
            "en2": code >> 1 & 1, "en4": int(code == 3)}


def pin_peak(code):
    return TONE_OUTPUT_PEAK / 2 / 2 ** code


def plan(bench):
    """Reading windows and tone gates from the tester's frames, with the settle rule checked."""
    entries = bench.frames
    windows, gates = [], []
    done = {}
    code, fast_end, clear_end, previous = None, None, None, None
    gate_on, gate_peak, gate_off, gate_hz = None, None, None, None
    shift_at = stop = None

    for index, frame in enumerate(entries):
        state = frame.fields()
        end = frame.end_us() * 1e-6
        label = f"frame {index + 1} ({frame.text()} at {frame.start_us:g} us)"
        last = index == len(entries) - 1
        following = None if last else entries[index + 1].start_us * 1e-6
        if not state["ovr_en"]:
            raise BenchError(f"{label}: the tester sets every code by the override")

        # The direct run holds the register's lowpass fields at reset
        if state["lp"] or state["lp_trim"]:
            raise BenchError(f"{label}: lp {state['lp']} and lp_trim {state['lp_trim']} differ from "
                             "the direct run's reset values")

        # Tone gate
        if gate_on is not None and state["short"]:
            gates.append((gate_on, gate_off, gate_peak, gate_hz))
            gate_on = None
        tone_hz = frame.tone_hz or procedure.TONE_HZ
        if tone_hz not in (procedure.TONE_HZ, procedure.EDGE_HIGH_HZ):
            raise BenchError(f"{label}: a tone of {tone_hz:g} Hz; the procedure reads "
                             f"{procedure.TONE_HZ:g} and {procedure.EDGE_HIGH_HZ:g} Hz")
        if frame.tone_hz is not None and state["short"]:
            raise BenchError(f"{label}: tone_hz is set with the input short")

        # Settle: fast and short set with the new code, then fast cleared
        if state["fast"]:
            if not state["short"]:
                raise BenchError(f"{label}: fast is set without the input short")
            if previous is None or not previous["fast"]:
                code = state["ovr_code"]
                if code in done:
                    raise BenchError(f"{label}: code {code} is settled twice")
                done[code] = set()
                fast_end = end
            elif state["ovr_code"] != code:
                raise BenchError(f"{label}: the code changes while fast is set")
            if last:
                raise BenchError(f"{label}: the sequence ends with fast set")
            previous = state
            continue
        if previous is not None and previous["fast"]:
            if end - fast_end < FAST_LEAST_S - 1e-12:
                raise BenchError(f"{label}: fast was set for {1e3 * (end - fast_end):.4g} ms, "
                                 f"less than {1e3 * FAST_LEAST_S:g} ms")
            if not state["short"]:
                raise BenchError(f"{label}: fast is cleared together with the input short")
            clear_end = end
        if code is None or state["ovr_code"] != code:
            raise BenchError(f"{label}: code {state['ovr_code']} was not settled with fast and short")
        if state["bus_sel"] == 0:
            raise BenchError(f"{label}: the bus is off")
        bus = BUSES[state["bus_sel"]]
        expected = expected_logic(state)

        # Buffer calibration, the last frame
        if bus == "vcm":
            if not last:
                raise BenchError(f"{label}: vcm is read in the last frame only")
            nominal = (end + BUS_SETTLE_S, end + BUS_SETTLE_S + DC_WINDOW_S)
            shift_at = nominal[1] + GUARD_S
            shifted = (shift_at + BUS_SETTLE_S, shift_at + BUS_SETTLE_S + DC_WINDOW_S)
            windows.append(Window("vcm", bus, code, *nominal, expected, 0))
            windows.append(Window("vcm", bus, code, *shifted, expected, 1))
            stop = shifted[1] + GUARD_S
            previous = state
            continue
        if last:
            raise BenchError(f"{label}: the sequence must end with the vcm calibration")

        # Reading at the end of the state
        kind = "dc" if state["short"] else "tone" if tone_hz == procedure.TONE_HZ else "edge"
        if kind == "edge" and code != EDGE_CODE:
            raise BenchError(f"{label}: the edge is read at code {EDGE_CODE} only")
        length = {"dc": DC_WINDOW_S, "tone": TONE_PERIODS / tone_hz, "edge": EDGE_PERIODS / tone_hz}[kind]
        window_stop = following - GUARD_S
        window_start = window_stop - length
        if window_start < clear_end + WAIT_LEAST_S - 1e-12:
            raise BenchError(f"{label}: the reading starts {1e3 * (window_start - clear_end):.4g} ms "
                             f"after fast was cleared, less than {1e3 * WAIT_LEAST_S:g} ms")
        if window_start < end + BUS_SETTLE_S - 1e-12:
            raise BenchError(f"{label}: the reading starts "
                             f"{1e3 * (window_start - end):.4g} ms after the frame")
        if kind != "dc":
            if previous["short"] or tone_hz != gate_hz:
                if not previous["short"]:
                    gates.append((gate_on, gate_off, gate_peak, gate_hz))
                gate_on = math.ceil(end * tone_hz - 1e-9) / tone_hz
                gate_peak, gate_hz = pin_peak(code), tone_hz
            settle = TONE_SETTLE_S if kind == "tone" else EDGE_SETTLE_S
            if window_start < gate_on + settle - 1e-12:
                raise BenchError(f"{label}: the tone reading starts "
                                 f"{1e3 * (window_start - gate_on):.4g} ms after the tone")
            gate_off = window_stop
        name = f"{bus} {kind}"
        if name in done[code]:
            raise BenchError(f"{label}: code {code} reads {name} twice")
        done[code].add(name)
        windows.append(Window(kind, bus, code, window_start, window_stop, expected))
        previous = state

    if gate_on is not None:
        gates.append((gate_on, gate_off, gate_peak, gate_hz))
    needed = {"outp dc", "outn dc", "outp tone", "outn tone"}
    for value in procedure.CODES:
        wanted = needed | ({"outp edge", "outn edge"} if value == EDGE_CODE else set())
        if done.get(value) != wanted:
            missing = sorted(wanted - done.get(value, set()))
            raise BenchError(f"code {value} lacks readings: {', '.join(missing) or 'the settle'}")
    if shift_at is None:
        raise BenchError("no vcm calibration")
    return Plan(windows, gates, shift_at, stop, entries)


# ---------------------------------------------------------------- deck

def pwl(head, points):
    """A PWL source from (time in s, level in V) points, in the frame table's format."""
    return frames.pwl_lines(head, [(1e9 * time, f"{level:.6g}") for time, level in points])


def latch_times(run):
    """Where csn rises in each frame, at half the supply, and the register's outputs change."""
    return [1e-6 * (frame.start_us + frames.CSN_HIGH_US) + 0.5e-9 * frames.EDGE_NS for frame in run.frames]


def sources(run):
    gates = {procedure.TONE_HZ: [(0.0, 0.0)], procedure.EDGE_HIGH_HZ: [(0.0, 0.0)]}
    for on, off, peak, hz in run.gates:
        gates[hz] += [(on, 0.0), (on + GATE_EDGE_S, peak), (off, peak), (off + GATE_EDGE_S, 0.0)]
    edges = {round(edge, 10) for window in run.windows for edge in (window.start, window.stop)}
    edges |= {round(time, 10) for time in latch_times(run)}
    for on, off, _, hz in run.gates:
        step = TONE_STEP_S if hz == procedure.TONE_HZ else EDGE_STEP_S
        count = int(math.floor((off - on) / step + 1e-9))
        edges |= {round(on + index * step, 10) for index in range(count + 1)}
    marks = sorted(edges)
    mark = [(0.0, 0.0)] + [(time, 1e-3 * (index % 2)) for index, time in enumerate(marks, start=1)]
    lines = ["* Tone gate, window marks and run length, written by tester.bench from benches/frames.toml",
             f".param tester_stop  = {run.stop:.9g}",
             f".param vcm_shift    = {VCM_SHIFT_V:g}",
             f".param vcm_shift_at = {run.shift_at:.9g}"]
    lines += pwl("vgate  tonegate 0", gates[procedure.TONE_HZ]) + ["rgate  tonegate 0 1meg"]
    lines += pwl("vedge  edgegate 0", gates[procedure.EDGE_HIGH_HZ]) + ["redge  edgegate 0 1meg"]
    lines += ["* Every window edge is a breakpoint, so the records start and end on a time point,",
              "* and so is each rising csn, so Icarus changes the register's outputs at a",
              "* time point and never ahead of a step that ngspice may reject. While the",
              f"* 1 kHz tone is on, breakpoints every {TONE_STEP_S * 1e6:g} us give about "
              f"{round(4e-3 / TONE_STEP_S)} points a period: left to",
              f"* itself, the step control takes three. The 10 kHz tone has them every "
              f"{EDGE_STEP_S * 1e6:g} us."]
    lines += pwl("vmark  mark 0", mark) + ["rmark  mark 0 1meg"]
    return "\n".join(lines) + "\n"


def deck(folder, name, header, includes, body):
    title = (f"* tester {name}, {os.environ.get('SIGNOFF_CORNER', 'no corner')}, "
             f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    lines = [title, f".include {Path(header).resolve()}"]
    lines += [f".include {(folder / include).resolve()}" for include in includes]
    (folder / f"{name}.sp").write_text("\n".join(lines + [""]) + body.read_text())


def compile_register(folder):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not on PATH")
    done = subprocess.run([iverilog, "-g2012", "-o", str(folder / REGISTER_IMAGE)]
                          + [f"-I{path}" for path in REGISTER_INCLUDES]
                          + [str(path) for path in REGISTER_SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not (folder / REGISTER_IMAGE).is_file():
        raise BenchError(f"iverilog failed on the register: {(done.stderr or done.stdout).strip()[:300]}")


def write_decks(folder, header, cells, bench):
    """The direct deck on the register held in reset and the test-mode deck on the event-driven one."""
    if not bench.event_driven():
        raise BenchError("the tester's frames must drive the event-driven register (register = \"event\")")
    run = plan(bench)
    (folder / "direct_board.spice").write_text(netlist.board(cells, replace=[RESET_REGISTER]))
    deck(folder, "direct", header, ["direct_board.spice"], DIRECT_BODY)

    compile_register(folder)
    (folder / "board.spice").write_text(netlist.board(cells, replace=[REGISTER]))
    (folder / "frames.vec").write_text(frames.vectors(bench))
    (folder / "frames.spice").write_text(frames.render(bench, (folder / "frames.vec").resolve()))
    (folder / "tone.spice").write_text(sources(run))
    deck(folder, "run", header, ["board.spice", "frames.spice", "tone.spice"], BODY)
    return run


# ---------------------------------------------------------------- results of the run

def printed_figures(log, pattern, label):
    """{key: value} of the lines of log that pattern matches, its last group the value.

    label(key) names a figure in a message; a figure printed twice, or one
    that is not a finite number, fails.
    """
    found = {}
    for line in log.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        groups = match.groups()
        key = groups[0] if len(groups) == 2 else (groups[0], int(groups[1]))
        if key in found:
            raise BenchError(f"{label(key)} is printed twice")
        try:
            value = float(groups[-1])
        except ValueError:
            raise BenchError(f"{label(key)} reads '{groups[-1]}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{label(key)} is not finite")
        found[key] = value
    return found


def direct_figures(log, vdd):
    found = printed_figures(log, DIRECT, lambda key: f"direct {key[0]} at code {key[1]}")
    missing = [f"{name} at code {code}" for code in procedure.CODES
               for name in DIRECT_NAMES if (name, code) not in found]
    if missing:
        raise BenchError("the direct analyses gave no " + ", ".join(missing))
    for code in procedure.CODES:
        dead = dead_signs(vdd - found[("vbp_headroom_v", code)], found[("amp_cm_v", code)],
                          found[("idd_ua", code)], vdd)
        if dead:
            raise BenchError(f"the direct ac at code {code} ran from a dead operating point: "
                             + ", ".join(dead))
    return found


def direct_edge(log):
    found = printed_figures(log, DIRECT_EDGE, lambda key: key.replace("_", " "))
    missing = sorted({"direct_edge_hz", "direct_edge_ratio"} - set(found))
    if missing:
        raise BenchError("the direct edge analysis gave no " + ", ".join(missing))
    if not found["direct_edge_hz"] > 0 or not 0 < found["direct_edge_ratio"] < 1:
        raise BenchError(f"the direct edge reads {found['direct_edge_hz']:g} Hz and ratio "
                         f"{found['direct_edge_ratio']:g}")
    return found["direct_edge_hz"], found["direct_edge_ratio"]


def direct_trim(edge_hz, table):
    """Trim code and verdict from the ac edge itself, with no stated error."""
    code = procedure.best_trim(edge_hz, table)
    trimmed = edge_hz * table.factor(code)
    low, high = procedure.EDGE_WINDOW_HZ
    return code, trimmed, low <= trimmed <= high


def direct_low_trim(edge_hz, table):
    """Lower settings' code and verdict from the ac edge itself, with no stated error."""
    code, _, edges, reason = procedure.lower_settings(edge_hz / table.edge_hz[0], table)
    return code, edges, not reason


def cut(time, values, start, stop):
    """Samples in [start, stop] with both edges interpolated in."""
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"window {start:.6g} to {stop:.6g} s lies outside the record")
    inside = (time > start + 1e-12) & (time < stop - 1e-12)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def check_logic(data, window, vdd):
    middle = (window.start + window.stop) / 2
    for name, level in window.expected.items():
        value = float(np.interp(middle, data["time"], data[name]))
        good = value > LOGIC_HIGH * vdd if level else value < LOGIC_LOW * vdd
        if not good:
            raise BenchError(f"{window.bus} {window.kind} reading at code {window.code}: {name} is "
                             f"{value:.3g} V, expected {'high' if level else 'low'}; a frame was lost")


def readings_from(data, run, vdd, source):
    time = data["time"]
    records, true_tones = {}, {}
    vcm_levels, vcm_records = [None, None], [None, None]
    for window in run.windows:
        check_logic(data, window, vdd)
        times, values = cut(time, data["atb"], window.start, window.stop)
        if window.kind == "vcm":
            _, level = cut(time, data["vcmsrc"], window.start, window.stop)
            vcm_levels[window.level] = float(np.mean(level))
            vcm_records[window.level] = Record(times, values)
            continue
        records[(window.code, window.bus, window.kind)] = Record(times, values)
        if window.kind != "dc":
            true_tones[(window.code, window.bus, window.kind)] = Record(*cut(time, data[window.bus],
                                                                              window.start, window.stop))

    # The tester knows its own vcm levels: the nominal level and the shift it applies.
    levels = (vdd - VCM_BELOW_VDD_V, vdd - VCM_BELOW_VDD_V + VCM_SHIFT_V)
    for index, (known, seen) in enumerate(zip(levels, vcm_levels)):
        if abs(known - seen) > 1e-4:
            raise BenchError(f"vcm level {index + 1} reads {seen:.6g} V at the board, "
                             f"the tester set {known:.6g} V")
    codes = [CodeReadings(code, records[(code, "outp", "dc")], records[(code, "outn", "dc")],
                          records[(code, "outp", "tone")], records[(code, "outn", "tone")],
                          2 * pin_peak(code)) for code in procedure.CODES]
    edge = EdgeReadings(EDGE_CODE, records[(EDGE_CODE, "outp", "tone")], records[(EDGE_CODE, "outn", "tone")],
                        records[(EDGE_CODE, "outp", "edge")], records[(EDGE_CODE, "outn", "edge")])
    return ReadingSet(levels, tuple(vcm_records), codes, source=source, edge=edge), true_tones


def buffer_error_db(verdict, readings, true_tones):
    """Calibrated tone amplitude at atb against the amplitude on the output itself."""
    errors = []
    for item in readings.codes:
        for bus, record in (("outp", item.outp_tone), ("outn", item.outn_tone)):
            seen = procedure.tone_phasor(record, bus, readings.tone_hz, readings.tone_origin)
            true = procedure.tone_phasor(true_tones[(item.code, bus, "tone")], bus, readings.tone_hz,
                                         readings.tone_origin)
            errors.append(20 * math.log10(abs(seen / verdict.buffer_gain) / abs(true)))
    return procedure.worst(errors)


# ---------------------------------------------------------------- bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def run_ngspice(folder, name):
    """ngspice on folder/NAME.sp, its log in folder/NAME.log; fails on any error line."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed ({shown}), see {log_path}")
    return text


def dead_signs(vbp, cm, idd_ua, vdd):
    """What marks an operating point as dead: vbp near vdd, amp's common mode off vcm, no current."""
    dead = []
    if vdd - vbp < LIVE_VBP_HEADROOM_V:
        dead.append(f"vbp {vbp:.4g} V at vdd {vdd:g} V")
    if abs(cm) > LIVE_CM_V:
        dead.append(f"amp's common mode {1e3 * cm:.4g} mV from vcm")
    if not LIVE_IDD_UA[0] <= idd_ua <= LIVE_IDD_UA[1]:
        dead.append(f"vdd current {idd_ua:.4g} uA")
    return dead


def start_state(log, vdd):
    """The test-mode transient's first point, which must be the live operating point."""
    found = printed_figures(log, START, lambda key: f"the transient's {key}")
    missing = sorted({"start_vbp_v", "start_cm_v", "start_idd_ua"} - set(found))
    if missing:
        raise BenchError("the transient printed no " + ", ".join(missing))
    dead = dead_signs(found["start_vbp_v"], found["start_cm_v"], found["start_idd_ua"], vdd)
    if dead:
        raise BenchError("the transient does not start from the live operating point: " + ", ".join(dead))
    return found


def read_record(folder):
    try:
        data = read_wrdata(folder / "tester.dat", least_vectors=len(COLUMNS), needs="the tester's vectors")
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    if data.vectors.shape[0] != len(COLUMNS):
        raise BenchError(f"tester.dat holds {data.vectors.shape[0]} vectors, expected {len(COLUMNS)}")
    record = {"time": data.time}
    record.update(zip(COLUMNS, data.vectors))
    return record


def evaluate(folder, run, vdd, direct_log, event_log):
    direct = direct_figures(direct_log, vdd)
    start_state(event_log, vdd)
    data = read_record(folder)
    if data["time"][-1] < run.stop * (1 - 1e-9):
        raise BenchError(f"the transient stopped at {data['time'][-1]:.6g} s, before {run.stop:.6g} s")
    source = (f"tester bench, {os.environ.get('SIGNOFF_CORNER', 'no corner')} "
              f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    readings, true_tones = readings_from(data, run, vdd, source)
    (folder / "readings.json").write_text(json.dumps(procedure.to_dict(readings)))
    part = procedure.evaluate_part(readings)
    verdict, trim = part.gains, part.trim

    # Direct verdict with the same limits
    direct_err = {code: direct[("gain_db", code)] - procedure.STEP_DB * code for code in procedure.CODES}
    direct_pass = all(procedure.judge_code(direct_err[code], direct[("diff_v", code)],
                                           direct[("outp_v", code)], direct[("outn_v", code)])
                      for code in procedure.CODES)

    # Same draw: the transient starts from the operating point of the direct code 0
    start_diff = data["outp"][0] - data["outn"][0]
    same_draw_uv = 1e6 * (start_diff - direct[("diff_v", 0)])
    if abs(same_draw_uv) > SAME_DRAW_UV:
        raise BenchError(f"the transient's operating point differs from the direct one at code 0 "
                         f"by {same_draw_uv:.4g} uV in outp - outn")

    by_code = {result.code: result for result in verdict.codes}
    gain_less = [by_code[code].gain_db - direct[("gain_db", code)] for code in procedure.CODES]
    offset_less = [value for code in procedure.CODES for value in (
        by_code[code].diff_v - direct[("diff_v", code)],
        by_code[code].outp_v - direct[("outp_v", code)],
        by_code[code].outn_v - direct[("outn_v", code)])]
    direct_offsets = [direct[(name, code)] for code in procedure.CODES
                      for name in ("diff_v", "outp_v", "outn_v")]

    # Direct trim from the ac edge
    edge_hz, edge_ratio = direct_edge(direct_log)
    trim_table = procedure.load_trim_table()
    direct_code, direct_trimmed, direct_edge_pass = direct_trim(edge_hz, trim_table)
    direct_low, _, direct_low_pass = direct_low_trim(edge_hz, trim_table)
    direct_trim_pass = direct_edge_pass and direct_low_pass

    margins = [procedure.GAIN_LIMIT_DB - abs(value) for value in direct_err.values()]
    lines = [("agree", int(part.passed == (direct_pass and direct_trim_pass))),
             ("tester_pass", int(part.passed)),
             ("direct_pass", int(direct_pass and direct_trim_pass)),
             ("gain_agree", int(verdict.passed == direct_pass)),
             ("trim_agree", int(trim.trim == direct_code)),
             ("tester_edge_hz", f"{trim.untrimmed_hz:.1f}"),
             ("direct_edge_hz", f"{edge_hz:.1f}"),
             ("edge_less_direct_pct", f"{100 * (trim.untrimmed_hz / edge_hz - 1):.4f}"),
             ("edge_ratio_less_direct_pct", f"{100 * (trim.ratio / edge_ratio - 1):.4f}"),
             ("edge_error_stated_pct", f"{100 * trim.stated_error:.4f}"),
             ("lp_trim", trim.trim),
             ("direct_lp_trim", direct_code),
             ("lp_trim_low", trim.trim_low),
             ("direct_lp_trim_low", direct_low),
             ("tester_trimmed_edge_hz", f"{trim.trimmed_hz:.1f}"),
             ("direct_trimmed_edge_hz", f"{direct_trimmed:.1f}")]
    for code in procedure.CODES:
        lines += [(f"direct_gain_err_code{code}_db", f"{direct_err[code]:.5f}"),
                  (f"tester_gain_err_code{code}_db", f"{by_code[code].gain_err_db:.5f}"),
                  (f"gain_sigma_code{code}_db", f"{by_code[code].sigma_db:.5f}"),
                  (f"gain_error_stated_code{code}_db", f"{by_code[code].stated_error_db:.5f}")]
    lines += [("direct_gain_err_worst_db", f"{procedure.worst(list(direct_err.values())):.5f}"),
              ("tester_gain_err_worst_db", f"{verdict.worst_gain_err_db():.5f}"),
              ("tester_less_direct_db", f"{procedure.worst(gain_less):.5f}"),
              ("direct_gain_margin_db", f"{min(margins):.5f}"),
              ("direct_offset_worst_mv", f"{1e3 * procedure.worst(direct_offsets):.4f}"),
              ("tester_offset_worst_mv", f"{1e3 * procedure.worst([verdict.worst_diff_v(), verdict.worst_output_v()]):.4f}"),
              ("offset_less_direct_mv", f"{1e3 * procedure.worst(offset_less):.4f}"),
              ("buffer_gain", f"{verdict.buffer_gain:.6f}"),
              ("buffer_offset_mv", f"{1e3 * verdict.buffer_offset_v:.4f}"),
              ("buffer_error_db", f"{buffer_error_db(verdict, readings, true_tones):.5f}"),
              ("gain_error_stated_db", f"{verdict.gain_error_db:.5f}"),
              ("guard_band", int(verdict.marginal())),
              ("same_draw_uv", f"{same_draw_uv:.3f}"),
              ("ngspice_cpu_s", f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")]
    return lines, part.notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester.bench",
                                     description="Production test of one sample against its direct verdict.")
    parser.add_argument("--table", default=str(TABLE), help="register frame table")
    parser.add_argument("--deck-only", action="store_true", help="write both decks and stop")
    options = parser.parse_args(argv)
    try:
        folder, header, cells, vdd = environment()
        bench = frames.load(options.table).get("tester")
        if bench is None:
            raise BenchError(f"{options.table} has no tester entry")
        run = write_decks(folder, header, cells, bench)
        if options.deck_only:
            return 0
        direct_log = run_ngspice(folder, "direct")
        event_log = run_ngspice(folder, "run")
        lines, notes = evaluate(folder, run, vdd, direct_log, event_log)

        # The record holds every time point; readings.json keeps every window.
        (folder / "tester.dat").unlink()
    except (BenchError, ReadingError, frames.FrameError, netlist.NetlistError, OSError) as error:
        print(f"tester: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    for note in notes:
        print(f"tester: note: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
