# ============================================================================
# noise_table.py
# Tester noise density table from the noise runs
# ============================================================================

import argparse
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

CORNERS      = ("tt", "ss_cold", "ff_hot", "ss_hot_1v62")
CODES        = (0, 1, 2, 3)
COMMAND      = "make bus_noise"
CHANNEL      = ("outp_nv", "outn_nv", "diff_nv", "input_nv")
BUFFER       = ("tbuf_outp_nv", "tbuf_outn_nv")
EXTRACTED    = "* gm_core, extracted by Magic"
CHANNEL_RUN  = re.compile(r"^(?P<corner>\w+?)_code_(?P<code>\d+)(\.0)?$")
CONDITIONS   = re.compile(r"^\* run at (?P<conditions>.+)$")
FIGURE       = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR        = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


class TableError(Exception):
    pass


# ---------------------------------------------------------------- one run

def figures(folder, names):
    """The named figures of one run folder, each printed once and finite."""
    log = folder / "run.log"
    if not log.is_file():
        raise TableError(f"{folder}: no run.log")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if ERROR.match(line):
            raise TableError(f"{log}: {line.strip()}")
        if TRANSIENT_OP.search(line):
            raise TableError(f"{log}: the operating point fell back to a transient one")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise TableError(f"{log}: {name} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {name} = {match.group(2)} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise TableError(f"{log}: {name} = {match.group(2)} is not a positive density")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    return found


def conditions(folder):
    """Process, supply and temperature from the title signoff gives the run."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise TableError(f"{folder}: no run.sp")
    match = CONDITIONS.match(deck.read_text(errors="replace").split("\n", 1)[0])
    if not match:
        raise TableError(f"{deck}: its title does not give the run's conditions")
    return match["conditions"]


def extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file() or EXTRACTED not in cells.read_text(errors="replace").splitlines()[:5]:
        raise TableError(f"{folder}: gm_core is not the extracted core")


# ---------------------------------------------------------------- all runs

def collect(folder):
    """{corner: {conditions, figure lists by code, buffer figures}} from make bus_noise's folders."""
    folder = Path(folder)
    channel = folder / "channel" / "spec" / "bus_noise"
    buffer = folder / "buffer" / "spec" / "tbuf_noise"
    for path in (channel, buffer):
        if not path.is_dir():
            raise TableError(f"{path}: no run folder")

    runs = {}
    for run in sorted(channel.iterdir()):
        match = CHANNEL_RUN.match(run.name)
        if match:
            runs[(match["corner"], int(match["code"]))] = run

    table, newest = {}, 0.0
    for corner in CORNERS:
        entry = {name: [] for name in CHANNEL}
        for code in CODES:
            run = runs.get((corner, code))
            if run is None:
                raise TableError(f"{channel}: no run at {corner}, code {code}")
            extracted(run)
            found = figures(run, CHANNEL)
            seen = conditions(run)
            if entry.setdefault("conditions", seen) != seen:
                raise TableError(f"{run}: conditions differ between the codes at {corner}")
            for name in CHANNEL:
                entry[name].append(found[name])
            newest = max(newest, (run / "run.log").stat().st_mtime)
        run = buffer / corner
        found = figures(run, BUFFER)
        if conditions(run) != entry["conditions"]:
            raise TableError(f"{run}: conditions differ from the channel's at {corner}")
        entry.update(found)
        newest = max(newest, (run / "run.log").stat().st_mtime)
        table[corner] = entry
    return table, datetime.fromtimestamp(newest, timezone.utc).date().isoformat()


# ---------------------------------------------------------------- table file

def render(table, date, command=COMMAND):
    def numbers(values):
        return "[" + ", ".join(f"{value:8.2f}" for value in values) + "]"

    lines = [
        "# " + "=" * 76,
        "# noise_density.toml",
        "# Output noise densities at 1 kHz for the tester",
        "# " + "=" * 76,
        f"# Written by tester/noise_table.py from the runs of `{command}` made on",
        f"# {date}: signoff sim signoff/eurygain.toml bus_noise at codes 0 to 3 and",
        "# tbuf_noise, at the corners below, with gm_core extracted by Magic, the",
        "# other cells from their schematics and the logic as kit cells. Rerun the",
        "# command to replace it; it is not edited by hand.",
        "",
        f'command = "{command}"',
        f'date    = "{date}"',
        'netlist = "gm_core extracted by Magic, other cells schematic, logic as kit cells"',
        'unit    = "nV/sqrt(Hz)"',
        "codes   = [0, 1, 2, 3]",
        "",
        "# outp and outn single-ended, outp - outn and the input-referred density",
        "# at 1 kHz, one entry a code, register in reset; the buffer's own density",
        "# referred to its input with outp and with outn selected.",
    ]
    for corner, entry in table.items():
        lines += ["",
                  f"[corner.{corner}]",
                  f'conditions   = "{entry["conditions"]}"']
        for name in CHANNEL:
            lines.append(f"{name:<12} = {numbers(entry[name])}")
        for name in BUFFER:
            lines.append(f"{name:<12} = {entry[name]:.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester.noise_table",
                                     description="Noise density table from make bus_noise's runs.")
    parser.add_argument("folder", help="the runs' folder, build/review/bus_noise")
    parser.add_argument("--out", required=True, help="table to write")
    options = parser.parse_args(argv)
    try:
        table, date = collect(options.folder)
    except (TableError, OSError) as error:
        print(f"noise_table: error: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(render(table, date))
    return 0


if __name__ == "__main__":
    sys.exit(main())
