# ============================================================================
# flow_report.py
# Slack and violation count of the routed test register
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
DEFAULT_RUN = ROOT / "build" / "flow"

PLATFORM = "sky130hd"
DESIGN   = "eurygain_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

NUM_CORES         = 2
FLOW_TIMEOUT_S    = 1800
SESSION_TIMEOUT_S = 300

# Plain decimals only, so that INF or nan from a timer with no path is refused
NUMBER = r"-?\d+(?:\.\d+)?"

TIMING_LINES = (
    ("corner", re.compile(r"^corner (\w+)$")),
    ("setup",  re.compile(rf"^worst slack max ({NUMBER})$")),
    ("hold",   re.compile(rf"^worst slack min ({NUMBER})$")),
)
ROUTES_LINE = re.compile(r"^unrouted nets (\d+)$")

DRC_TYPE    = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\tsrcs:.*$")
DRC_BOX     = re.compile(rf"^\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$")

ANTENNA_NET      = re.compile(r"^Net: \S+$")
ANTENNA_BODY     = re.compile(
    r"^(?:  Pin: +\S+ \(\S+\)"
    r"|    Layer: \S+"
    rf"|      (?:Partial|Cumulative) area ratio: +{NUMBER}"
    rf"|      Required ratio: +{NUMBER} \((?:Gate|Side|Cumulative|Cumulative side) area\) ?(?:\(VIOLATED\) ?)?)$")
ANTENNA_VIOLATED = "(VIOLATED)"


class FlowReportError(Exception):
    pass


@dataclass
class CornerSlack:
    corner: str
    setup:  float
    hold:   float


@dataclass
class Figures:
    setup_slack_ns: float
    hold_slack_ns:  float
    violations:     int


# ---------------------------------------------------------------- report paths

def reports_dir(run):
    return Path(run) / "reports" / PLATFORM / DESIGN / VARIANT


def results_dir(run):
    return Path(run) / "results" / PLATFORM / DESIGN / VARIANT


def measure_dir(run):
    return Path(run) / "measure"


def timing_report(run, corner):
    return measure_dir(run) / f"timing_{corner}.rpt"


def routes_report(run):
    return measure_dir(run) / "routes.rpt"


def drc_report(run):
    return reports_dir(run) / "5_route_drc.rpt"


def antenna_report(run):
    return reports_dir(run) / "drt_antennas.log"


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing {what}: {path}")
    return path.read_text()


# ---------------------------------------------------------------- parsers

def garbled(source, number, line):
    return FlowReportError(f"{source}, line {number}: cannot parse '{line}'")


def parse_timing(text, source):
    """Corner name, worst setup and worst hold slack in ns, in that order."""
    lines = text.splitlines()
    if len(lines) != len(TIMING_LINES):
        raise FlowReportError(f"{source}: {len(lines)} lines, expected {len(TIMING_LINES)} "
                              f"(corner, worst slack max, worst slack min)")
    values = {}
    for number, (line, (key, pattern)) in enumerate(zip(lines, TIMING_LINES), start=1):
        match = pattern.match(line)
        if not match:
            raise garbled(source, number, line)
        values[key] = match.group(1)
    return CornerSlack(values["corner"], float(values["setup"]), float(values["hold"]))


def parse_routes(text, source):
    lines = text.splitlines()
    if len(lines) != 1:
        raise FlowReportError(f"{source}: {len(lines)} lines, expected one 'unrouted nets N'")
    match = ROUTES_LINE.match(lines[0])
    if not match:
        raise garbled(source, 1, lines[0])
    return int(match.group(1))


def count_drc(text, source):
    """Violations in a detailed router report: type, sources and box, three lines each."""
    expected = (DRC_TYPE, DRC_SOURCES, DRC_BOX)
    count = 0
    position = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not expected[position].match(line):
            raise garbled(source, number, line)
        position = (position + 1) % len(expected)
        if position == 0:
            count += 1
    if position != 0:
        raise FlowReportError(f"{source}: the last violation is cut short")
    return count


def count_antenna_nets(text, source):
    """Nets in a check_antennas report, each of which must show a violated ratio."""
    nets = []
    for number, line in enumerate(text.splitlines(), start=1):
        if ANTENNA_NET.match(line):
            nets.append([line, False])
        elif not line.strip():
            continue
        elif ANTENNA_BODY.match(line) and nets:
            nets[-1][1] |= ANTENNA_VIOLATED in line
        else:
            raise garbled(source, number, line)
    for header, violated in nets:
        if not violated:
            raise FlowReportError(f"{source}: '{header}' shows no violated ratio")
    return len(nets)


def worst_slack(corners):
    """Worst setup and hold slack over exactly the slow and the fast corner."""
    names = sorted(corner.corner for corner in corners)
    if names != sorted(CORNERS):
        raise FlowReportError(f"timing reports name the corners {names}, expected {sorted(CORNERS)}")
    return min(corner.setup for corner in corners), min(corner.hold for corner in corners)


def read_reports(run):
    corners = []
    for corner in CORNERS:
        path = timing_report(run, corner)
        slack = parse_timing(read_text(path, f"{corner} timing report"), path)
        if slack.corner != corner:
            raise FlowReportError(f"{path}: names corner {slack.corner}, expected {corner}")
        corners.append(slack)
    setup, hold = worst_slack(corners)

    unrouted = parse_routes(read_text(routes_report(run), "routes report"), routes_report(run))
    drc = count_drc(read_text(drc_report(run), "routing DRC report"), drc_report(run))
    antennas = count_antenna_nets(read_text(antenna_report(run), "antenna report"), antenna_report(run))
    return Figures(setup, hold, drc + antennas + unrouted)


# ---------------------------------------------------------------- ORFS and OpenROAD

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowReportError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    return Path(home)


def require(tool):
    if shutil.which(tool) is None:
        raise FlowReportError(f"{tool} is not on PATH")


def orfs_command(run, *targets):
    """make for the register's configuration, with every generated file in run."""
    return ["make", "--no-print-directory", "-f", str(flow_home() / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={Path(run).resolve()}",
            f"NUM_CORES={NUM_CORES}", *targets]


def orfs_variables(run, names):
    """Values of ORFS variables as the flow sees them with this configuration."""
    require("make")
    command = orfs_command(run, "-s", *(f"print-{name}" for name in names))
    try:
        done = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=SESSION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowReportError("ORFS did not print its variables in time") from None
    if done.returncode != 0:
        raise FlowReportError(f"ORFS could not print its variables: {done.stderr.strip()[-500:]}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowReportError(f"ORFS gives no value for {', '.join(missing)}")
    return values


def openroad(script, environment, log, what):
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(script)]
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                  env={**os.environ, **environment}, timeout=SESSION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowReportError(f"{what} timed out after {SESSION_TIMEOUT_S} s, see {log}") from None
    if done.returncode != 0:
        raise FlowReportError(f"{what} failed with status {done.returncode}, see {log}")


def measure(run):
    """Time the final database at each corner alone and count its unrouted nets."""
    run = Path(run).resolve()
    odb = results_dir(run) / "6_final.odb"
    spef = results_dir(run) / "6_final.spef"
    for path, what in ((odb, "final database"), (spef, "final parasitics")):
        if not path.is_file():
            raise FlowReportError(f"missing {what}: {path}")
    require("openroad")

    names = ["CORNERS", "REGISTER_SDC"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = orfs_variables(run, names)
    if sorted(variables["CORNERS"].split()) != sorted(CORNERS):
        raise FlowReportError(f"the flow's CORNERS are '{variables['CORNERS']}', expected {' '.join(CORNERS)}")

    folder = measure_dir(run)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    for corner in CORNERS:
        report = timing_report(run, corner)
        openroad(FLOW / "timing.tcl", {
            "TIMING_CORNER":  corner,
            "TIMING_LIBERTY": variables[f"{corner.upper()}_LIB_FILES"],
            "TIMING_REPORT":  str(report),
            "FINAL_ODB":      str(odb),
            "FINAL_SPEF":     str(spef),
            "REGISTER_SDC":   variables["REGISTER_SDC"],
        }, folder / f"timing_{corner}.log", f"timing at the {corner} corner")

    openroad(FLOW / "routes.tcl", {"FINAL_ODB": str(odb), "ROUTES_REPORT": str(routes_report(run))},
             folder / "routes.log", "the unrouted-net count")


# ---------------------------------------------------------------- command line

def parser():
    arguments = argparse.ArgumentParser(
        prog="python3 -m eurygain.flow_report",
        description="Worst setup and hold slack over the slow and fast corners, with a 5% derate, "
                    "and the violation count of a finished ORFS run of the test register.")
    arguments.add_argument("run", nargs="?", default=str(DEFAULT_RUN),
                           help="run folder of the flow (ORFS's WORK_HOME), default build/flow")
    arguments.add_argument("--read-only", action="store_true",
                           help="read the reports already in the run folder and time nothing")
    return arguments


def main(argv=None):
    options = parser().parse_args(argv)
    run = Path(options.run)
    try:
        if not run.is_dir():
            raise FlowReportError(f"no run folder {run}")
        if not options.read_only:
            measure(run)
        figures = read_reports(run)
    except FlowReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.4f}")
    print(f"violations = {figures.violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
