#!/usr/bin/env python3
# ============================================================================
# run.py
# ORFS run of the test register and its figures
# ============================================================================

import argparse
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from eurygain import flow_report                                   # noqa: E402
from eurygain.flow_report import FlowReportError                   # noqa: E402

# Folders that ORFS and the measurement write under the run folder
GENERATED = ("logs", "objects", "reports", "results", "measure")

# make lvs is left out because it fails as installed: KLayout's LVS deck
# stops on the valueless resistors of conb_1 in the platform's CDL.
TARGET = "finish"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(run):
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowReportError(f"{tool} is not on PATH")
    run.mkdir(parents=True, exist_ok=True)
    for name in GENERATED:
        shutil.rmtree(run / name, ignore_errors=True)

    # make runs in the run folder, so a file that a step writes into its
    # working folder stays out of FLOW_HOME and the repository.
    log = run / "flow.log"
    command = flow_report.orfs_command(run, TARGET)
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=run, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=flow_report.FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowReportError(f"the flow ran past {flow_report.FLOW_TIMEOUT_S} s, see {log}") from None
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowReportError(f"the flow failed with status {done.returncode}, see {log}")


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog="python3 flow/run.py",
        description="Run the stock OpenROAD flow on the test register and print its figures.")
    arguments.add_argument("run", nargs="?", default=str(flow_report.DEFAULT_RUN),
                           help="run folder, ORFS's WORK_HOME (default build/flow)")
    options = arguments.parse_args(argv)
    run = Path(options.run).resolve()

    start = time.monotonic()
    try:
        run_flow(run)
    except FlowReportError as error:
        print(f"run: error: {error}", file=sys.stderr)
        return 1
    print(f"run: flow finished in {time.monotonic() - start:.0f} s, "
          f"{cpu_seconds():.0f} s CPU, in {run}", file=sys.stderr)

    status = flow_report.main([str(run)])
    sys.stdout.flush()
    print(f"run: measured in {time.monotonic() - start:.0f} s, {cpu_seconds():.0f} s CPU in all",
          file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
