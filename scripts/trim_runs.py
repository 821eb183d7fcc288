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
GAIN_CODES  = (0, 3)
SETTINGS    = (0,) + procedure.LOWER_SETTINGS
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


def table_text(runs, setting_runs, source):
    by_trim = {run.trim: run for run in runs}
    if sorted(by_trim) != list(procedure.TRIM_CODES) or len(runs) != len(procedure.TRIM_CODES):
        raise RunError(f"needs one run at each trim code {list(procedure.TRIM_CODES)}, "
                       f"has {sorted(run.trim for run in runs)}")
    if {(run.lp, run.code, run.corner) for run in runs} != {(0, 0, runs[0].corner)}:
        raise RunError("the trim table's runs must share one corner at lp 0 and gain code 0")
    by_setting = {run.lp: run for run in setting_runs}
    settings = list(procedure.LOWER_SETTINGS)
    if sorted(by_setting) != settings or len(setting_runs) != len(settings):
        raise RunError(f"needs one run at each lower setting {settings}, "
                       f"has {sorted(run.lp for run in setting_runs)}")
    if {(run.trim, run.code, run.corner) for run in setting_runs} != {(0, 0, runs[0].corner)}:
        raise RunError(f"the lower settings' runs must be at trim 0 and gain code 0 at "
                       f"{runs[0].corner}, the corner of the trim runs")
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
        f"# Generated by scripts/trim_runs.py table from lp_trim runs at {runs[0].corner} and",
        "# gain code 0, lp 0 at every trim code and lp 1 to 3 at trim 0 (make",
        "# trim_table); edit the runs, not this file. The two-pole fit with the",
        "# output pole scaled by K/8 and the gain-stage pole fixed meets every",
        f"# edge at lp 0 within {100 * worst:.2f} %.",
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
        "# The lower settings at trim 0: the edge 3.01 dB below the gain at a",
        "# tenth of the setting's nominal edge. The tester scales each by the",
        "# part's own scale and by K/8 at the lower settings' code.",
        row("settings", settings, "8d"),
        row("nominal_hz", [procedure.nominal_edge_hz(lp) for lp in settings], "8.1f"),
        row("lp_edge_hz", [by_setting[lp].edge_hz for lp in settings], "8.1f"),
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


def trim_codes(run, table):
    """Edge at trim 0, the lp 0 code and the lower settings' code of one trim reading."""
    untrimmed = table.edge(run.ratio)
    scale = untrimmed / table.edge_hz[0]
    return untrimmed, procedure.best_trim(untrimmed, table), procedure.best_low_trim(scale, table)


def edge_report(results, codes, low_codes, gain_codes=GAIN_CODES):
    """Table lines of every crossing's edges against its setting's window, and the count outside.

    codes and low_codes give each crossing's trim code at lp 0 and at the
    lower settings. Every crossing needs exactly one run at each setting and
    gain code, at its own code.
    """
    expected = {}
    for name in codes:
        for lp in SETTINGS:
            for gain in gain_codes:
                expected[(name, lp, gain)] = codes[name] if lp == 0 else low_codes[name]
    found = {}
    for run in results:
        key = (run.corner, run.lp, run.code)
        label = f"{run.corner} at lp {run.lp}, gain code {run.code}"
        if key not in expected:
            raise RunError(f"the run of {label} is not one of the crossings' runs")
        if key in found:
            raise RunError(f"{label} is read twice")
        if run.trim != expected[key]:
            raise RunError(f"{label} ran at trim code {run.trim:+d}, its code is {expected[key]:+d}")
        found[key] = run
    missing = [f"{name} at lp {lp}, gain code {gain}" for name, lp, gain in sorted(set(expected) - set(found))]
    if missing:
        raise RunError("no run of " + ", ".join(missing))

    lines = ["| Crossing | Setting (Hz) | Trim code | Gain code | Edge (Hz) | Of nominal | In window |",
             "|---|---|---|---|---|---|---|"]
    summary, outside = [], 0
    for lp in SETTINGS:
        nominal = procedure.nominal_edge_hz(lp)
        low, high = procedure.setting_window(lp)
        runs = [found[key] for key in sorted(key for key in found if key[1] == lp)]
        missed = 0
        for run in runs:
            inside = low <= run.edge_hz <= high
            missed += not inside
            lines.append(f"| {run.corner} | {nominal:.0f} | {run.trim:+d} | {run.code} | {run.edge_hz:.0f} | "
                         f"{run.edge_hz / nominal:.3f} | {'yes' if inside else 'no'} |")
        edges = [run.edge_hz for run in runs]
        summary.append(f"lp {lp}: edge {min(edges):.0f} to {max(edges):.0f} Hz, {min(edges) / nominal:.3f} to "
                       f"{max(edges) / nominal:.3f} of {nominal:.0f} Hz, {missed} of {len(runs)} outside "
                       f"{low:g} to {high:g} Hz")
        outside += missed
    return lines + [""] + summary, outside


def crossings(args):
    crossings_path = Path(args.crossings)
    table = procedure.load_trim_table(args.table)
    corners = tomllib.loads(crossings_path.read_text())["corner"]
    if args.only:
        chosen = args.only.split(",")
        unknown = sorted(set(chosen) - {corner["name"] for corner in corners})
        if unknown:
            raise RunError(f"{crossings_path} has no crossing {', '.join(unknown)}")
        corners = [corner for corner in corners if corner["name"] in chosen]
    groups = trim_corners(corners)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    config = out / "trim.toml"
    config.write_text(trim_config(crossings_path.resolve().relative_to(ROOT), groups))

    # Trim reading at 1.8 V, 27 C
    simulate(config.resolve().relative_to(ROOT), list(groups), out / "trim",
             {"lp": [0], "trim": [0], "code": [table.gain_code]}, args.jobs)
    codes, low_codes = {}, {}
    lines = ["| Trim corner | Ratio at 10 kHz | Edge at trim 0 (Hz) | Scale | Code at lp 0 | "
             "Code at lp 1 to 3 | Crossings |",
             "|---|---|---|---|---|---|---|"]
    for run in read_runs(out / "trim", list(groups)):
        untrimmed, code, low_code = trim_codes(run, table)
        for name in groups[run.corner]["crossings"]:
            codes[name], low_codes[name] = code, low_code
        lines.append(f"| {run.corner} | {run.ratio:.4f} | {untrimmed:.0f} | {untrimmed / table.edge_hz[0]:.4f} | "
                     f"{code:+d} | {low_code:+d} | {', '.join(groups[run.corner]['crossings'])} |")

    # Edges at the crossings, each setting at its own code
    results = []
    for settings, chosen, prefix in (([0], codes, "trim"), (list(procedure.LOWER_SETTINGS), low_codes, "low")):
        for code in sorted(set(chosen.values())):
            names = [name for name, value in chosen.items() if value == code]
            folder = out / f"{prefix}_{code + 4}"
            simulate(crossings_path, names, folder,
                     {"lp": settings, "trim": [code], "code": list(GAIN_CODES)}, args.jobs)
            results += read_runs(folder, names)
    report, outside = edge_report(results, codes, low_codes)
    lines += [""] + report
    (out / "crossings_trim.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if outside else 0


def table(args):
    text = table_text(read_runs(args.runs, [args.corner]), read_runs(args.settings, [args.corner]), args.source)
    Path(args.output).write_text(text)
    procedure.load_trim_table(args.output)
    print(f"wrote {args.output}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim table and trimmed crossings from lp_trim runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    make_table = commands.add_parser("table", help="write the trim table from lp_trim runs at every trim code")
    make_table.add_argument("runs", type=Path, help="signoff sim output folder of the lp 0 runs")
    make_table.add_argument("output", type=Path)
    make_table.add_argument("--settings", type=Path, required=True,
                            help="signoff sim output folder of the lp 1 to 3 runs at trim 0")
    make_table.add_argument("--corner", default="tt")
    make_table.add_argument("--source", required=True, help="the command and date of the runs")
    make_table.set_defaults(run=table)
    cross = commands.add_parser("crossings",
                                help="trim each crossing at 1.8 V, 27 C and read its edge at every setting")
    cross.add_argument("crossings", type=Path)
    cross.add_argument("out", type=Path)
    cross.add_argument("--table", type=Path, default=procedure.TRIM_TABLE)
    cross.add_argument("--only", help="these crossings alone, comma separated")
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
