# ============================================================================
# netlist.py
# Run-time board netlist for command benches
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BOARD = ROOT / "benches" / "board.spice"
KIT_CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;].*$")
KIT_CELL = re.compile(r"^sky130_fd_sc_hd__\w+$", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- reading

def joined_lines(text):
    """Lines with SPICE continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.sub("", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def flatten(path, seen=None):
    """Lines of path with its .include files read in place, each file once."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    if not path.is_file():
        raise NetlistError(f"missing netlist {path}")
    seen.add(path)
    lines = []
    for line in joined_lines(path.read_text()):
        match = INCLUDE.match(line)
        if match:
            lines += flatten(path.parent / match.group(1), seen)
        else:
            lines.append(line)
    return lines


def blocks(lines):
    """Split lines into (name, lines) subcircuits and (None, [line]) others."""
    result, current, name = [], None, None
    for line in lines:
        match = SUBCKT.match(line)
        if match:
            if current is not None:
                raise NetlistError(f".subckt {match.group(1)} opens inside {name}")
            name, current = match.group(1).lower(), [line]
        elif ENDS.match(line):
            if current is None:
                raise NetlistError("an .ends closes no subcircuit")
            current.append(line)
            result.append((name, current))
            current, name = None, None
        elif current is not None:
            current.append(line)
        else:
            result.append((None, [line]))
    if current is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return result


def instanced(lines):
    """Subcircuit names that the x lines of lines instantiate."""
    names = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                names.add(nodes[-1].lower())
    return names


# ---------------------------------------------------------------- kit cells

def kit_cells(names, pdk_root):
    """The kit's standard-cell subcircuits named in names."""
    if not names:
        return []
    library = Path(pdk_root) / KIT_CELLS
    if not library.is_file():
        raise NetlistError(f"missing kit cell netlist {library}")
    found = {name: body for name, body in blocks(joined_lines(library.read_text()))
             if name in names}
    missing = sorted(names - set(found))
    if missing:
        raise NetlistError("cells not in the kit's netlist: " + ", ".join(missing))
    return [line for name in sorted(found) for line in found[name]]


# ---------------------------------------------------------------- board

def ports(lines):
    """Port names of a subcircuit's first line, parameters left out."""
    return [word.lower() for word in lines[0].split()[2:] if "=" not in word]


def substitutes(paths):
    """{name: lines} of the one subcircuit in each replacement file."""
    found = {}
    for path in paths:
        named = [(name, lines) for name, lines in blocks(flatten(path)) if name]
        if len(named) != 1:
            raise NetlistError(f"{path} must define exactly one subcircuit, it defines {len(named)}")
        name, lines = named[0]
        if name in found:
            raise NetlistError(f"subcircuit {name} is replaced twice")
        found[name] = lines
    return found


def board(netlist, top=BOARD, pdk_root=None, replace=()):
    """The bench board with every cell that netlist defines taken from it.

    The cells that signoff supplies come first and the project's own copies
    of them are dropped, so the drawn core is the extraction in every deck.
    Each file in replace holds one subcircuit that stands in the board for
    the project's own of that name, with the same ports.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NetlistError(f"missing signoff netlist {netlist}")
    supplied = {name for name, _ in blocks(joined_lines(netlist.read_text())) if name}
    if not supplied:
        raise NetlistError(f"{netlist} defines no subcircuit")
    swapped = substitutes(replace)
    clash = sorted(set(swapped) & supplied)
    if clash:
        raise NetlistError("signoff supplies the replaced subcircuits " + ", ".join(clash))

    kept = []
    defined = set(supplied)
    for name, lines in blocks(flatten(top)):
        if name in swapped:
            if ports(lines) != ports(swapped[name]):
                raise NetlistError(f"the replacement of {name} has ports {' '.join(ports(swapped[name]))}, "
                                   f"the board's has {' '.join(ports(lines))}")
            lines = swapped.pop(name)
        if name is None or name not in supplied:
            kept += lines
            if name is not None:
                defined.add(name)
    if swapped:
        raise NetlistError("the board has no subcircuit " + ", ".join(sorted(swapped)) + " to replace")

    used = instanced(kept) | instanced(joined_lines(netlist.read_text()))
    wanted = {name for name in used - defined if KIT_CELL.match(name)}
    root = pdk_root or os.environ.get("PDK_ROOT")
    if wanted and not root:
        raise NetlistError("PDK_ROOT is not set")
    undefined = sorted(name for name in used - defined - wanted
                       if not name.startswith("sky130_fd_pr__"))
    if undefined:
        raise NetlistError("subcircuits defined nowhere: " + ", ".join(undefined))

    header = [f"* Run-time board written by eurygain.netlist from {Path(top).name}",
              f".include {netlist.resolve()}"]
    return "\n".join(header + kit_cells(wanted, root) + kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench board for a command bench.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--top", type=Path, default=BOARD)
    args = parser.parse_args(argv)
    if args.netlist is None:
        print("netlist: neither --netlist nor SIGNOFF_NETLIST is given", file=sys.stderr)
        return 2
    try:
        args.output.write_text(board(args.netlist, args.top))
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
