# ============================================================================
# test_logic.py
# Test register bench and netlist writer
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "eurygain_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "tb_eurygain_ctrl.sv"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_ports  # noqa: E402
import run_bench  # noqa: E402


# ------------------------------------------------------------------ Icarus bench

def test_bench_passes():
    failures, log = run_bench.run()
    assert failures == 0, log


def test_runner_prints_one_figure():
    result = subprocess.run([sys.executable, str(ROOT / "tests/logic/run_bench.py")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines() == ["rtl_failures = 0", "failures = 0"]


def test_runner_prints_failures_of_a_broken_copy_and_exits_0(tmp_path):
    broken = tmp_path / "eurygain_ctrl.sv"
    broken.write_text(RTL.read_text().replace("count == FrameBits", "count == FrameBits - 1'b1"))
    result = subprocess.run([sys.executable, str(ROOT / "tests/logic/run_bench.py"), str(broken), str(BENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert lines[-1].startswith("failures = ") and int(lines[-1].split("=")[1]) > 0


def test_runner_exits_2_when_the_bench_cannot_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tests/logic/run_bench.py"), str(tmp_path / "absent.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "failures" not in result.stdout


# Deliberate test bugs: each pair plants one slip in a copy of the RTL, never in the product.
@pytest.mark.parametrize("original, planted", [
    ("count == FrameBits", "count == CountMax"),
    ("else if (count != CountMax) count <= count + 1'b1;", "else count <= count + 1'b1;"),
    ("assign en2 = code[1];\n    assign en4 = &code;", "assign en4 = code[1];\n    assign en2 = &code;"),
    ("control[FrameBits - 1'b1 - count]", "control[count]"),
    ("shift <= {shift[ControlBits-2:0], sdi};", "shift <= {sdi, shift[ControlBits-1:1]};"),
    ("if (!rst_n)                  control <= '0;", "if (1'b0)                  control <= '0;"),
    ("assign sel_outp   = bus_sel == 2'd1;\n    assign sel_outn   = bus_sel == 2'd2;",
     "assign sel_outp   = bus_sel == 2'd2;\n    assign sel_outn   = bus_sel == 2'd1;"),
    ("assign sel_vcm    = bus_sel == 2'd3;", "assign sel_vcm    = &control[BusSelMsb:BusSelLsb-1];"),
    ("assign sel_vcm_n  = ~sel_vcm;", "assign sel_vcm_n  = ~sel_outn;"),
    ("assign buf_en     = bus_sel != 2'd0;", "assign buf_en     = bus_sel[0];"),
    ("assign buf_en_n   = ~buf_en;", "assign buf_en_n   = 1'bz;"),
    ("assign lp1 = |lp;", "assign lp1 = lp[0];"),
    ("assign lp2 = lp[1];", "assign lp2 = ^lp;"),
    ("assign lp3 = &lp;", "assign lp3 = lp[1];"),
    ("assign lp      = control[LpMsb:LpLsb];", "assign lp      = control[LpMsb+1:LpLsb+1];"),
    ("assign {trim2, trim1, trim0}", "assign {trim0, trim1, trim2}"),
    ("control[LpTrimMsb:LpTrimLsb]", "control[LpTrimMsb:LpTrimLsb] & 3'b011"),
    ("assign short   = control[ShortMsb];", "assign short   = control[ShortMsb] & ~control[LpTrimLsb];"),
])
def test_bench_catches_planted_bug(tmp_path, original, planted):
    source = RTL.read_text()
    assert source.count(original) == 1
    broken = tmp_path / "eurygain_ctrl.sv"
    broken.write_text(source.replace(original, planted))
    failures, _ = run_bench.run([broken, BENCH])
    assert failures > 0


def test_runner_fails_on_missing_source(tmp_path):
    with pytest.raises(run_bench.BenchError):
        run_bench.run([tmp_path / "absent.sv", BENCH])


def test_runner_fails_without_result_line(tmp_path):
    silent = tmp_path / "silent.sv"
    silent.write_text("module silent; initial $display(\"checks = 3\"); endmodule\n")
    with pytest.raises(run_bench.BenchError):
        run_bench.run([silent])


def test_runner_fails_when_exit_code_disagrees(tmp_path):
    lying = tmp_path / "lying.sv"
    lying.write_text("module lying; initial begin $display(\"checks = 3\");\n"
                     "$display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(run_bench.BenchError):
        run_bench.run([lying])


# ------------------------------------------------------------------ netlist writer

KIT = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}

INPUTS = {"rst_n", "sclk", "csn", "sdi", "gain0", "gain1"}

# Yosys names of the port bits, from the writer's own list less the supplies
PORT_BITS = [(re.sub(r"^gain(\d)$", r"gain[\1]", name), "input" if name in INPUTS else "output")
             for name in ctrl_ports.PORTS if name not in ("vdd", "vss")]


def small_design(cells):
    ports = {name: {"direction": direction, "bits": [2 + index]}
             for index, (name, direction) in enumerate(PORT_BITS)}
    return {"modules": {"eurygain_ctrl": {"ports": ports, "cells": cells, "netnames": {}}}}


def inverter(a, y, kind="sky130_fd_sc_hd__inv_1"):
    return {"type": kind, "connections": {"A": [a], "Y": [y]}}


def test_writer_maps_supplies_and_pins():
    text = ctrl_ports.build_netlist(small_design({"u1": inverter(3, 8)}), KIT, "test")
    lines = text.splitlines()
    assert ".subckt eurygain_ctrl " + " ".join(ctrl_ports.PORTS) in lines
    assert "x0 sclk vss vss vdd vdd sdo sky130_fd_sc_hd__inv_1" in lines
    assert lines[-1] == ".ends"


def test_writer_names_internal_and_open_nets():
    cells = {"a": inverter(3, 40), "b": inverter(40, 8),
             "c": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"LO": [41]}}}
    text = ctrl_ports.build_netlist(small_design(cells), KIT, "test")
    assert "x0 sclk vss vss vdd vdd n40 sky130_fd_sc_hd__inv_1" in text
    assert "x1 n40 vss vss vdd vdd sdo sky130_fd_sc_hd__inv_1" in text
    assert "x2 vss vss vdd vdd open2_hi n41 sky130_fd_sc_hd__conb_1" in text
    assert "[" not in text and "\\" not in text


@pytest.mark.parametrize("cells", [
    {"u1": inverter(3, 8, kind="sky130_fd_sc_hd__buf_9")},
    {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3]}}},
    {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [8], "B": [4]}}},
    {"u1": inverter("0", 8)},
])
def test_writer_rejects_bad_cells(cells):
    with pytest.raises(ctrl_ports.NetlistError):
        ctrl_ports.build_netlist(small_design(cells), KIT, "test")


def test_writer_rejects_port_order():
    design = small_design({})
    ports = design["modules"]["eurygain_ctrl"]["ports"]
    ports["sclk"], ports["rst_n"] = ports["rst_n"], ports["sclk"]
    design["modules"]["eurygain_ctrl"]["ports"] = {name: ports[name] for name in ["sclk", "rst_n"] + list(ports)[2:]}
    with pytest.raises(ctrl_ports.NetlistError):
        ctrl_ports.build_netlist(design, KIT, "test")


def test_writer_fails_on_garbled_input(tmp_path):
    garbled = tmp_path / "design.json"
    garbled.write_text("{\"modules\": ")
    assert ctrl_ports.main([str(garbled), str(KIT_CELLS), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_kit_port_order():
    ports = ctrl_ports.read_kit_ports(KIT_CELLS)
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


# ------------------------------------------------------------------ synthesised netlist

@pytest.fixture(scope="module")
def synthesised():
    assert shutil.which("yosys"), "yosys is not on PATH"
    (ROOT / "build" / "logic").mkdir(parents=True, exist_ok=True)
    subprocess.run(["yosys", "-q", "-c", "scripts/synth_ctrl.tcl"], cwd=ROOT, check=True,
                   env={**os.environ, "TMPDIR": "/tmp"})
    return ROOT / "build" / "logic"


def test_synthesis_writes_kit_cells(synthesised, tmp_path):
    output = tmp_path / "eurygain_ctrl.spice"
    assert ctrl_ports.main([str(synthesised / "eurygain_ctrl.json"), str(KIT_CELLS), str(output)]) == 0

    lines = output.read_text().splitlines()
    assert ".subckt eurygain_ctrl " + " ".join(ctrl_ports.PORTS) in lines

    kit = ctrl_ports.read_kit_ports(KIT_CELLS)
    instances = [line.split() for line in lines if line.startswith("x")]
    assert 40 <= len(instances) <= 120
    for words in instances:
        assert len(words) - 2 == len(kit[words[-1]])
    flops = [words for words in instances if "__df" in words[-1]]
    # shift 12, control 12, count 4, armed 1
    assert len(flops) == 29

    # Clock pins see only the buffered sclk and csn
    buffers = {words[1]: words[6] for words in instances if words[-1] == "sky130_fd_sc_hd__clkbuf_4"}
    assert set(buffers) == {"sclk", "csn"}
    assert {words[1] for words in flops} <= set(buffers.values())


def test_gate_level_bench_passes(synthesised):
    failures, log = run_bench.run(run_bench.gate_sources(), run_bench.GATE_DEFINES)
    assert failures == 0, log
