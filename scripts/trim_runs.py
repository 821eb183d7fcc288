#!/usr/bin/env python3
# ============================================================================
# trim_runs.py
# Trim table and trimmed corner crossings from lp_trim runs
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tester import procedure  # noqa: E402

BENCH       = "lp_trim"
FIGURE      = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)")
ERROR_LINE  = re.compile(r"^\s*error\b", re.IGNORECASE)
NEEDED      = ("setting_lp", "setting_trim", "setting_code", "flp_hz", "nominal_drop_db", "op_live")
TRIM_VDD    = 1.8
TRIM_TEMP   = 27
TABLE_NOTE  = "tester/trim_table.toml"


class RunError(Exception):
    pass


# ---------------------------------------------------------------- lp_trim run logs (benches/lp_ac.sp)

@dataclass
class Run:
    corner: str
    lp:     int
    trim:   int
    code:   int
    edge_hz: float
    drop_db: float

    @property
    def ratio(self):
        """Gain at the setting's nominal edge over the gain at a tenth of it."""
        return 10 ** (-self.drop_db / 20)


def whole(value, what):
    if not math.isfinite(value) or abs(value - round(value)) > 1e-6:
        raise RunError(f"{what} is {value:g}, not a whole number")
    return int(round(value))


def read_run(log, corner):
    """The figures of one lp_trim run.log."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log}: no run log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if ERROR_LINE.match(line):
            raise RunError(f"{log}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match and match.group(1) in NEEDED:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{log}: {match.group(1)} reads {match.group(2)!r}") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise RunError(f"{log}: no {', '.join(missing)}")
    if figures["op_live"] != 1:
        raise RunError(f"{log}: the operating point is not live")
    edge, drop = figures["flp_hz"], figures["nominal_drop_db"]
    if not (math.isfinite(edge) and edge > 0 and math.isfinite(drop) and drop > 0):
        raise RunError(f"{log}: edge {edge:g} Hz and drop {drop:g} dB")
    return Run(corner, whole(figures["setting_lp"], f"{log}: setting_lp"),
               whole(figures["setting_trim"], f"{log}: setting_trim"),
               whole(figures["setting_code"], f"{log}: setting_code"), edge, drop)


def read_runs(folder, corners):
    """Every lp_trim run under a signoff sim output folder, each matched to its corner."""
    logs = sorted((Path(folder) / "spec" / BENCH).glob("*/run.log"))
    if not logs:
        raise RunError(f"{folder}: no {BENCH} run")
    runs = []
    for log in logs:
        name = log.parent.name
        owners = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
        if not owners:
            raise RunError(f"{log}: the folder matches none of the corners {', '.join(corners)}")
        runs.append(read_run(log, max(owners, key=len)))
    return runs


def simulate(config, corners, folder, at, jobs):
    command = ["signoff", "sim", str(config), BENCH, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", str(folder)]
    for key, values in at.items():
        command += ["--at", f"{key}=" + ",".join(str(value) for value in values)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode != 0:
        raise RunError(f"signoff sim ended with {done.returncode}")


# ---------------------------------------------------------------- trim table

def fit_poles(units, edges):
    """Output pole at trim 0 and fixed gain-stage pole that give the runs' edges."""
    units = np.asarray(units, dtype=float)
    edges = np.asarray(edges, dtype=float)

    def misses(logs):
        output, stage = np.exp(logs)
        ratio = stage / output
        return [math.log(procedure.shape_edge(output * unit / procedure.TRIM_UNITS_RESET,
                                              ratio * procedure.TRIM_UNITS_RESET / unit,
                                              procedure.EDGE_LOW_HZ) / edge)
                for unit, edge in zip(units, edges)]

    start = math.log(1.5 * edges[list(units).index(procedure.TRIM_UNITS_RESET)])
    fit = least_squares(misses, [start, start])
    output, stage = np.exp(fit.x)
    return output, stage, max(abs(value) for value in misses(fit.x))


def table_text(runs, source):
    by_trim = {run.trim: run for run in runs}
    if sorted(by_trim) != list(procedure.TRIM_CODES) or len(runs) != len(procedure.TRIM_CODES):
        raise RunError(f"needs one run at each trim code {list(procedure.TRIM_CODES)}, "
                       f"has {sorted(run.trim for run in runs)}")
    if {(run.lp, run.code, run.corner) for run in runs} != {(0, 0, runs[0].corner)}:
        raise RunError("the trim table's runs must share one corner at lp 0 and gain code 0")
    codes = list(procedure.TRIM_CODES)
    units = [procedure.TRIM_UNITS_RESET + code for code in codes]
    edges = [by_trim[code].edge_hz for code in codes]
    ratios = [by_trim[code].ratio for code in codes]
    output, stage, worst = fit_poles(units, edges)

    def row(name, values, form):
        return f"{name:<10} = [" + ", ".join(f"{value:{form}}" for value in values) + "]"

    return "\n".join([
        "# ============================================================================",
        "# trim_table.toml",
        "# Lowpass edge at every trim code for the tester",
        "# ============================================================================",
        f"# Generated by scripts/trim_runs.py table from lp_trim runs at {runs[0].corner}, lp 0,",
        "# gain code 0 (make trim_table); edit the runs, not this file. The",
        "# two-pole fit with the output pole scaled by K/8 and the gain-stage pole",
        f"# fixed meets every edge within {100 * worst:.2f} %.",
        "",
        f'source     = "{source}"',
        'netlist    = "gm_core extracted by Magic, the other cells from their schematics"',
        "lp         = 0",
        "gain_code  = 0",
        f"low_hz     = {procedure.EDGE_LOW_HZ:.1f}",
        f"high_hz    = {procedure.EDGE_HIGH_HZ:.1f}",
        f"pole_ratio = {stage / output:.5f}       # gain-stage pole over output pole at trim 0",
        "",
        "# One entry a trim code: the trim units K, the edge 3.01 dB below the gain",
        "# at low_hz, and the gain at high_hz over the gain at low_hz.",
        row("codes", codes, "8d"),
        row("units", units, "8d"),
        row("edge_hz", edges, "8.1f"),
        row("ratio", ratios, "8.5f"),
        "",
    ])


# ---------------------------------------------------------------- trimmed crossings

def trim_corners(crossings):
    """{trim corner: [crossings]}: each process and res/cap setting at 1.8 V and 27 C."""
    groups = {}
    for corner in crossings:
        process = corner["process"]
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        name = f"trim_{process}_r{res[0]}c{cap[0]}"
        entry = groups.setdefault(name, {"process": process, "res": res, "cap": cap, "crossings": []})
        entry["crossings"].append(corner["name"])
    return groups


def trim_config(crossings_path, groups):
    lines = [f'include = "{crossings_path}"', ""]
    for name, entry in groups.items():
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{entry["process"]}"',
                  f"vdd     = {TRIM_VDD}", f"temp    = {TRIM_TEMP}"]
        if entry["res"] != "typical":
            lines += [f'res     = "{entry["res"]}"', f'cap     = "{entry["cap"]}"']
        lines.append("")
    return "\n".join(lines)


def crossings(args):
    crossings_path = Path(args.crossings)
    table = procedure.load_trim_table(args.table)
    corners = tomllib.loads(crossings_path.read_text())["corner"]
    groups = trim_corners(corners)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    config = out / "trim.toml"
    config.write_text(trim_config(crossings_path.resolve().relative_to(ROOT), groups))

    # Trim reading at 1.8 V, 27 C
    simulate(config.resolve().relative_to(ROOT), list(groups), out / "trim",
             {"lp": [0], "trim": [0], "code": [table.gain_code]}, args.jobs)
    codes = {}
    lines = ["| Trim corner | Ratio at 10 kHz | Edge at trim 0 (Hz) | Code | Crossings |",
             "|---|---|---|---|---|"]
    for run in read_runs(out / "trim", list(groups)):
        untrimmed = table.edge(run.ratio)
        code = procedure.best_trim(untrimmed, table)
        for name in groups[run.corner]["crossings"]:
            codes[name] = code
        lines.append(f"| {run.corner} | {run.ratio:.4f} | {untrimmed:.0f} | {code:+d} | "
                     f"{', '.join(groups[run.corner]['crossings'])} |")

    # Edges at the crossings with their codes
    results = []
    for code in sorted(set(codes.values())):
        names = [name for name, value in codes.items() if value == code]
        simulate(crossings_path, names, out / f"trim_{code + 4}", {"lp": [0], "trim": [code], "code": [0, 3]},
                 args.jobs)
        results += read_runs(out / f"trim_{code + 4}", names)
    low, high = procedure.EDGE_WINDOW_HZ
    lines += ["", "| Crossing | Code | Gain code | Edge (Hz) | In 8 to 12.5 kHz |", "|---|---|---|---|---|"]
    outside = 0
    for run in sorted(results, key=lambda run: (run.corner, run.code)):
        inside = low <= run.edge_hz <= high
        outside += not inside
        lines.append(f"| {run.corner} | {run.trim:+d} | {run.code} | {run.edge_hz:.0f} | "
                     f"{'yes' if inside else 'no'} |")
    if len(results) != 2 * len(codes):
        raise RunError(f"{len(results)} crossing runs read, {2 * len(codes)} expected")
    edges = [run.edge_hz for run in results]
    lines += ["", f"edge {min(edges):.0f} to {max(edges):.0f} Hz over {len(results)} figures, {outside} outside"]
    (out / "crossings_trim.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if outside else 0


def table(args):
    text = table_text(read_runs(args.runs, [args.corner]), args.source)
    Path(args.output).write_text(text)
    procedure.load_trim_table(args.output)
    print(f"wrote {args.output}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim table and trimmed crossings from lp_trim runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    make_table = commands.add_parser("table", help="write the trim table from lp_trim runs at every trim code")
    make_table.add_argument("runs", type=Path, help="signoff sim output folder")
    make_table.add_argument("output", type=Path)
    make_table.add_argument("--corner", default="tt")
    make_table.add_argument("--source", required=True, help="the command and date of the runs")
    make_table.set_defaults(run=table)
    cross = commands.add_parser("crossings", help="trim each crossing at 1.8 V, 27 C and read its edge")
    cross.add_argument("crossings", type=Path)
    cross.add_argument("out", type=Path)
    cross.add_argument("--table", type=Path, default=procedure.TRIM_TABLE)
    cross.add_argument("-j", "--jobs", type=int, default=2)
    cross.set_defaults(run=crossings)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (RunError, procedure.ReadingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"trim_runs: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
