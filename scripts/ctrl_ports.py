#!/usr/bin/env python3
# ============================================================================
# ctrl_ports.py
# Mapped test register to a kit-cell SPICE subcircuit
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "eurygain_ctrl"

# Subcircuit pins in the order of the RTL ports, then the supplies
PORTS = [
    "rst_n", "sclk", "csn", "sdi", "gain0", "gain1",
    "sdo", "short",
    "sel_outp", "sel_outp_n", "sel_outn", "sel_outn_n", "sel_vcm", "sel_vcm_n",
    "buf_en", "buf_en_n",
    "fast", "en1", "en2", "en4",
    "lp1", "lp2", "lp3", "trim0", "trim1", "trim2",
    "vdd", "vss",
]

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# Outputs that synthesis may leave open (the unused side of a tie cell)
OPEN_OUTPUTS = {"HI", "LO", "Q_N"}

CELL_PREFIX = "sky130_fd_sc_hd__"
PHYSICAL_ONLY = re.compile(r"__(fill|tap|decap|diode)")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------ kit cells

def read_kit_ports(path):
    """Port order of every .subckt in the kit's cell netlist."""
    ports = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins = [word for word in words[2:] if "=" not in word]
            ports[words[1]] = pins
        index += 1
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


# ------------------------------------------------------------------ net names

def flat_name(name):
    """gain[1] becomes gain1, and anything else outside [A-Za-z0-9_] becomes _."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    names = {}

    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is not split into single bits")
        bit = info["bits"][0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net")
        names[bit] = flat_name(port)

    taken = set(names.values()) | {"vdd", "vss"}
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name") or len(info["bits"]) != 1:
            continue
        bit = info["bits"][0]
        flat = flat_name(name)
        if isinstance(bit, int) and bit not in names and flat not in taken:
            names[bit] = flat
            taken.add(flat)

    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    if f"n{bit}" in taken:
                        raise NetlistError(f"net name n{bit} is already taken")
                    names[bit] = f"n{bit}"

    return names


def net_of(bit, names):
    if not isinstance(bit, int):
        raise NetlistError(f"constant {bit!r} on a cell pin, tie cells expected")
    return names[bit]


# ------------------------------------------------------------------ netlist

def build_netlist(design, kit_ports, source):
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"module {TOP} not in the synthesised design")
    module = design["modules"][TOP]

    names = net_names(module)
    ports = [names[module["ports"][name]["bits"][0]] for name in module["ports"]] + ["vdd", "vss"]
    if ports != PORTS:
        raise NetlistError(f"port order {ports} differs from {PORTS}")

    lines = [
        f"* {TOP}, mapped to sky130_fd_sc_hd by {source}",
        "* Generated file, rebuilt by make logic.",
        "",
        f".subckt {TOP} " + " ".join(PORTS),
    ]

    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in kit_ports:
            raise NetlistError(f"cell {kind} is not a sky130_fd_sc_hd cell of the kit")
        if PHYSICAL_ONLY.search(kind):
            raise NetlistError(f"cell {kind} has no place in the logic netlist")

        connections = dict(cell["connections"])
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in connections and pin in OPEN_OUTPUTS:
                nodes.append(f"open{index}_{pin.lower()}")
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of {kind} is unconnected")
            bits = connections.pop(pin)
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {kind} has {len(bits)} bits")
            nodes.append(net_of(bits[0], names))
        if connections:
            raise NetlistError(f"{kind} has pins {sorted(connections)} that the kit does not")

        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")

    lines += [".ends", ""]

    for line in lines:
        for node in line.split()[1:-1] if line.startswith("x") else []:
            if not NAME.match(node):
                raise NetlistError(f"node name {node!r} is not plain")
    return "\n".join(lines)


# ------------------------------------------------------------------ main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mapped test register as a SPICE subcircuit.")
    parser.add_argument("design", help="Yosys JSON of the mapped design")
    parser.add_argument("kit", help="sky130_fd_sc_hd cell netlist")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.design).read_text())
        text = build_netlist(design, read_kit_ports(args.kit), "scripts/synth_ctrl.tcl")
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"ctrl_ports: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
