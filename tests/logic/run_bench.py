#!/usr/bin/env python3
# ============================================================================
# run_bench.py
# Icarus run of the test register testbench
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic" / "tb_eurygain_ctrl.sv"
SOURCES = [ROOT / "rtl" / "eurygain_ctrl.sv", BENCH]
NETLIST = ROOT / "build" / "logic" / "eurygain_ctrl.v"
INCLUDES = [ROOT / "rtl"]

# The PDK's cell models run as plain functional gates with unit delays
GATE_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1", "GATE_LEVEL"]

RESULT = re.compile(r"^failures = (\d+)$", re.MULTILINE)
CHECKS = re.compile(r"^checks = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def gate_sources():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [models / "primitives.v", models / "sky130_fd_sc_hd.v", NETLIST, BENCH]


def run(sources=SOURCES, defines=()):
    """Compile and run the bench, returning its failure count and log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")

    with tempfile.TemporaryDirectory(prefix="eurygain_logic_") as work:
        image = Path(work) / "bench.vvp"
        build = subprocess.run(
            ["iverilog", "-g2012", "-Wall", *(f"-D{define}" for define in defines),
             *(f"-I{folder}" for folder in INCLUDES),
             "-o", str(image), *map(str, sources)],
            capture_output=True, text=True,
        )
        if build.returncode != 0:
            raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)

        bench = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)

    log = bench.stdout + bench.stderr
    results = RESULT.findall(bench.stdout)
    checks = CHECKS.findall(bench.stdout)
    if len(results) != 1 or len(checks) != 1:
        raise BenchError("bench printed no single result line:\n" + log)

    failures = int(results[0])
    if int(checks[0]) == 0:
        raise BenchError("bench made no checks:\n" + log)
    if (failures == 0) != (bench.returncode == 0):
        raise BenchError(f"bench exit code {bench.returncode} disagrees with failures = {failures}:\n" + log)
    return failures, log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the test register testbench in Icarus.")
    parser.add_argument("sources", nargs="*", type=Path, help="sources in place of the default RTL and bench")
    parser.add_argument("--gate", action="store_true", help="run the bench on the synthesised netlist")
    parser.add_argument("--both", action="store_true", help="run the RTL and the netlist, and add their failures")
    args = parser.parse_args(argv)

    runs = []
    if args.both or not args.gate:
        runs.append(("rtl", args.sources or SOURCES, ()))
    if args.both or args.gate:
        runs.append(("gate", None, GATE_DEFINES))

    # A bench that ran prints its failure count and exits 0, so the count is
    # judged as a figure; only a bench that could not run exits non-zero.
    # Under signoff the Icarus logs go to files in the run folder, because
    # the bench's own FATAL line on a failed check would read as a crash.
    folder = os.environ.get("SIGNOFF_DIR")
    counts = {}
    try:
        for name, sources, defines in runs:
            failures, log = run(gate_sources() if sources is None else sources, defines)
            if folder:
                (Path(folder) / f"logic_{name}.log").write_text(log)
                print(f"{name}: log in logic_{name}.log", file=sys.stderr)
            else:
                print(log.rstrip(), file=sys.stderr)
            counts[name] = failures
    except BenchError as error:
        print(f"run_bench: {error}", file=sys.stderr)
        return 2

    for name, failures in counts.items():
        print(f"{name}_failures = {failures}")
    print(f"failures = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
