# ============================================================================
# model_bench.py
# Block runs, parameter fits and the model against .noise
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from eurygain import model, netlist

ROOT = Path(__file__).resolve().parents[1]
NOISE_BENCH = ROOT / "benches" / "noise.sp"
OP_CHECK    = ROOT / "benches" / "op_check.inc"

# ---------------------------------------------------------------- settings

BLOCK_CELLS     = ["wlr_ota", "bias", "follower", "cm_sense", "wlr_servo", "tbuf", "in_switch", "gm_core"]
MISMATCH_SEEDS  = range(1, 21)
MISMATCH_SLICES = 9
FIT_SPAN        = 0.4        # V, the largest well swing of the THD table
SWEEP_STEP_MV   = 5
LOWPASS_STEP_MV = 20         # the follower's sweep at lowpass settings 1 to 3
FIT_TOLERANCE   = 2e-3       # rms misfit of Eq. 19, of the full-scale current
LAG_BAND        = 100e3      # Hz, highest frequency of the g(s) fit
NOISE_FIT_BAND  = (10.0, 10e3)
CAPACITANCE_AT  = 1e3        # Hz
SOURCE_OHMS     = 1e3        # the noise bench's rinp and rinn
TIMEOUT_S       = 900
SPICEINIT       = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# Nets of the run-time board, as the capacitor walk names them
AMP, AMP_N = "xdut.amp", "xdut.amp_n"
OUTP, OUTN = "outp", "outn"
SRV        = "xdut.srv"
MEASURED_WHOLE = {"cm_sense"}     # blocks whose capacitors a block run already holds

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


class BlockError(Exception):
    pass


# ---------------------------------------------------------------- deck text

FINGER  = "sky130_fd_pr__pfet_01v8     l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58"
KASCODE = "sky130_fd_pr__pfet_01v8_lvt l=2  w=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58"

SUPPLY = """
* ---------------------------------------------------------------- supply and references
vsup   vdd    0      {vdd}
bibias ibias  0      i = 100n * (temper+273.15)/300.15
vhold  hold   0      {vdd-0.6}
"""

SECOND_REFERENCE = """bibia2 ibias2 0      i = 100n * (temper+273.15)/300.15
"""

DIFFERENTIAL_WELLS = """
* ---------------------------------------------------------------- wells, differential drive vd
vd     vdn    0      dc 0 ac 1
ewp    wp     hold   vdn 0  0.5
ewn    wn     hold   vdn 0 -0.5
vwp    wp     inp    0
vwn    wn     inn    0
"""

# The inductors hold a noise node at DC and are open from 10 Hz up, so the
# noiseless resistors set its impedance and the test current reads the
# noise at the node exactly.
def held_node(name, node):
    return (f"l{name}  {node:<6} hold   1e9\n"
            f"r{name}  {node:<6} hold   100meg noisy=0\n")


def tail_unit(name, node):
    return "".join(f"x{name}{k}  {node:<6} vbp    vdd vdd {FINGER}\n" for k in "abc")


CORE_BODY = SUPPLY + """xbias  ibias  0 0 0 0 0 0 0 0 vbp vcn vcp hold hold hold hold hold hold hold vdd 0 bias
""" + DIFFERENTIAL_WELLS + """
* ---------------------------------------------------------------- slice with its outputs held
""" + tail_unit("t", "tail") + """voutp  outp   0      {vdd-0.6}
voutn  outn   0      {vdd-0.6}
xdut   inp inn outp outn tail vcn 0 wlr_ota

* ---------------------------------------------------------------- slice with its wells held, outp driven
""" + tail_unit("c", "tailc") + """vcop   copn   0      dc {vdd-0.6} ac 1
vcon   conn   0      {vdd-0.6}
xcap   hold hold copn conn tailc vcn 0 wlr_ota

* ---------------------------------------------------------------- slice for noise
vnin   inz    hold   dc 0 ac 1
""" + tail_unit("z", "tailz") + """xnz    inz hold outpz outnz tailz vcn 0 wlr_ota
""" + held_node("zp", "outpz") + held_node("zn", "outnz") + f"""
* ---------------------------------------------------------------- load fingers as in gain_array
xlp    lpd    vbp    vdd vdd {FINGER}
xkp    lpz    vcp    lpd vdd {KASCODE}
xln    lnd    vbp    vdd vdd {FINGER}
xkn    lnz    vcp    lnd vdd {KASCODE}
""" + held_node("lp", "lpz") + held_node("ln", "lnz") + f"""ilz    lnz    lpz    dc 0 ac 1
xlc    lcd    vbp    vdd vdd {FINGER}
xkc    lco    vcp    lcd vdd {KASCODE}
vlc    lco    0      dc {{vdd-0.6}} ac 1
"""

CORE_CONTROL = f"""op
let itail = abs(@m.xta.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xtc.msky130_fd_pr__pfet_01v8[id])
let kappa = @m.xdut.xwp.msky130_fd_pr__pfet_01v8[gm]/(@m.xdut.xwp.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xwp.msky130_fd_pr__pfet_01v8[gmbs])
let iarm = abs(@m.xdut.xwp.msky130_fd_pr__pfet_01v8[id])
let iload = abs(@m.xlp.msky130_fd_pr__pfet_01v8[id])
print itail iarm kappa iload
dc vd -{FIT_SPAN + 0.05} {FIT_SPAN + 0.05} 5m
let idiff = i(voutp) - i(voutn)
wrdata core_dc.dat idiff
ac dec 10 10 1meg
let gdiff = i(voutp) - i(voutn)
let iwell = i(vwp)
let iout = i(vcop)
let iloadout = i(vlc)
wrdata core_ac.dat gdiff iwell iout iloadout
noise v(outpz,outnz) vnin dec 10 10 100k
setplot previous
wrdata core_noise.dat inoise_spectrum
noise v(lpz,lnz) ilz dec 10 10 100k
setplot previous
wrdata core_loads_noise.dat inoise_spectrum
"""

def lowpass_pins(setting):
    """lp1, lp2 and lp3 of the bias cell, the register's thermometer code."""
    setting = model.lowpass_setting(setting)
    return tuple("vdd" if setting >= level else "0" for level in (1, 2, 3))


def follower_body(setting):
    pins = " ".join(lowpass_pins(setting))
    return SUPPLY + f"""xbias  ibias  0 0 {pins} 0 0 0 vbp  vcn  vcp  t3a t3b hold hold hold hold hold vdd 0 bias

* ---------------------------------------------------------------- follower with in and out driven in antiphase
vd     vdn    0      dc 0 ac 1
efi    fi     hold   vdn 0  0.5
efo    fo     hold   vdn 0 -0.5
vfi    fi     fin    0
vfo    fout   fo     0
vst    t3a    tail3  0
xf1    fin fout tail3 vcn vcp vdd 0 follower

* ---------------------------------------------------------------- follower for noise
vfn    finz   hold   dc 0 ac 1
xf3    finz foz t3b vcn vcp vdd 0 follower
""" + held_node("fo", "foz")


def follower_control(name, step_mv=SWEEP_STEP_MV):
    edge = math.floor(1e3 * (FIT_SPAN + 0.05) / step_mv + 1e-9) * step_mv / 1e3
    return f"""op
let itail = i(vst)
let kappa = @m.xf1.xs.xwp.msky130_fd_pr__pfet_01v8[gm]/(@m.xf1.xs.xwp.msky130_fd_pr__pfet_01v8[gm] + @m.xf1.xs.xwp.msky130_fd_pr__pfet_01v8[gmbs])
print itail kappa
dc vd -{edge:g} {edge:g} {step_mv}m
let iout = i(vfo)
wrdata {name}_dc.dat iout
ac dec 10 10 1meg
let gout = i(vfo)
let iwell = i(vfi)
wrdata {name}_ac.dat gout iwell
noise v(foz) vfn dec 10 10 100k
setplot previous
wrdata {name}_noise.dat inoise_spectrum
"""


SERVO_RETURN_BODY = SUPPLY + SECOND_REFERENCE + """xbias  ibias  0 0 0 0 0 0 0 0 vbp  vcn  vcp  hold hold hold t5a l5p l5n hold vdd 0 bias
xbias2 ibias2 0 0 0 0 0 0 0 0 vbp2 vcn2 vcp2 hold hold hold t5b hold hold hold vdd 0 bias
""" + DIFFERENTIAL_WELLS + """
* ---------------------------------------------------------------- G5 on srv and vcm, outputs held
vst    t5a    tail5  0
voutp  outp   0      {vdd-0.6}
voutn  outn   0      {vdd-0.6}
xg5    inp inn outp outn tail5 vcn 0 wlr_ota

* ---------------------------------------------------------------- G5 for noise
vnin   inz    hold   dc 0 ac 1
xnz    inz hold outpz outnz t5b vcn2 0 wlr_ota
""" + held_node("zp", "outpz") + held_node("zn", "outnz") + """
* ---------------------------------------------------------------- G5's load fingers in bias
vlp    l5p    l5pz   0
vln    l5n    l5nz   0
""" + held_node("lp", "l5pz") + held_node("ln", "l5nz") + """il5    l5nz   l5pz   dc 0 ac 1
"""

SERVO_RETURN_CONTROL = f"""op
let itail = i(vst)
let iarm = abs(@m.xg5.xwp.msky130_fd_pr__pfet_01v8[id])
let iload = i(vlp)
print itail iarm iload
dc vd -{FIT_SPAN + 0.05} {FIT_SPAN + 0.05} 5m
let idiff = i(voutp) - i(voutn)
wrdata servo_return_dc.dat idiff
ac dec 10 10 1meg
let gdiff = i(voutp) - i(voutn)
let iwell = i(vwp)
wrdata servo_return_ac.dat gdiff iwell
noise v(outpz,outnz) vnin dec 10 10 100k
setplot previous
wrdata servo_return_noise.dat inoise_spectrum
noise v(l5pz,l5nz) il5 dec 10 10 100k
setplot previous
wrdata servo_return_loads_noise.dat inoise_spectrum
"""

TRIM_HEAD = SUPPLY + """xbias  ibias  0 0 0 0 0 0 0 0 vbp vcn vcp hold hold hold hold hold hold hold vdd 0 bias

* ---------------------------------------------------------------- amp and amp_n driven in antiphase
vca    ca     hold   dc 0 ac 0.5
vcb    cb     hold   dc 0 ac -0.5
xcmc   ca cb ca cb hold vbp vcp vcn vdd 0 cm_sense
"""


def trim_deck(excesses):
    """cm_sense in its loop at each code's trim current, and its input capacitance.

    Each side's load fingers carry a little more than the slice arms that
    they feed, and the trim sinks the excess beside its own fixed source.
    A noiseless source puts each code's excess into amp and amp_n, so the
    loop sets the trim current that it has in the channel.
    """
    body = [TRIM_HEAD]
    control = ["op"]
    for code, excess in enumerate(excesses):
        body.append(f"""
* ---------------------------------------------------------------- loop closed, code {code}
xcm{code}   amp{code} amn{code} amp{code} amn{code} hold vbp vcp vcn vdd 0 cm_sense
iep{code}   hold   amp{code}   dc {excess:.6e}
ien{code}   hold   amn{code}   dc {excess:.6e}
rap{code}   amp{code}   hold   1g noisy=0
ran{code}   amn{code}   hold   1g noisy=0
icz{code}   amn{code}   amp{code}   dc 0 ac 1
""")
        control.append(f"let itrim{code} = abs(@m.xcm{code}.xmp.msky130_fd_pr__nfet_01v8_lvt[id])")
    control.append("print " + " ".join(f"itrim{code}" for code in range(len(excesses))))
    control += ["ac dec 10 10 1meg", "let iamp = i(vca)", "wrdata trim_ac.dat iamp"]
    for code in range(len(excesses)):
        control += [f"noise v(amp{code},amn{code}) icz{code} dec 10 10 100k", "setplot previous",
                    f"wrdata trim{code}_noise.dat inoise_spectrum"]
    return "".join(body), "\n".join(control) + "\n"


SERVO_BODY = SUPPLY + SECOND_REFERENCE + """xbias  ibias  0 0 0 0 0 0 0 0 vbp  vcn  vcp  hold hold t4a hold hold hold ibuf vdd 0 bias
xbias2 ibias2 0 0 0 0 0 0 0 0 vbp2 vcn2 vcp2 hold hold t4b hold hold hold hold vdd 0 bias
""" + DIFFERENTIAL_WELLS + """
* ---------------------------------------------------------------- G4 on outp and outn, srv held
vst    t4a    tail4  0
vsrv   srv    0      {vdd-0.6}
xg4    inp inn srv tail4 vcn vcp vdd 0 wlr_servo

* ---------------------------------------------------------------- G4 for noise, inputs held
xg4z   hold hold srvz t4b vcn2 vcp2 vdd 0 wlr_servo
""" + held_node("sz", "srvz") + """isz    0      srvz   dc 0 ac 1

* ---------------------------------------------------------------- test buffer off, outp driven
vtb    tbp    0      dc {vdd-0.6} ac 1
xtb    tbp hold hold 0 vdd 0 vdd 0 vdd 0 vdd ibuf atb vdd 0 tbuf
catb   atb    0      20p
ratb   atb    0      1meg
"""

SERVO_CONTROL = """op
let itail = i(vst)
print itail
dc vd -20m 20m 1m
let isrv = i(vsrv)
wrdata servo_dc.dat isrv
ac dec 10 10 1meg
let iwell = i(vwp)
let ibuffer = i(vtb)
wrdata servo_ac.dat iwell ibuffer
noise v(srvz) isz dec 10 10 100k
setplot previous
wrdata servo_noise.dat inoise_spectrum
"""

SWITCH_BODY = """
* ---------------------------------------------------------------- supply and references
vsup   vdd    0      {vdd}
vhold  hold   0      {vdd-0.6}

* ---------------------------------------------------------------- pin switch on, g1p held
vsw    swi    hold   dc 0 ac 1
vsg    g1p    hold   0
vsn    g1n    hold   0
xsw    swi hold hold 0 g1p g1n vdd 0 in_switch
"""

SWITCH_CONTROL = """ac lin 1 1k 1k
let rswitch = 1/real(i(vsg))
print rswitch
"""

MISMATCH_BODY_HEAD = SUPPLY + """xbias  ibias  0 0 0 0 0 0 0 0 vbp vcn vcp hold hold hold hold hold hold hold vdd 0 bias
""" + DIFFERENTIAL_WELLS + """
* ---------------------------------------------------------------- slices on their own tail units, shared wells
"""


def mismatch_body():
    lines = [MISMATCH_BODY_HEAD]
    for k in range(1, MISMATCH_SLICES + 1):
        lines.append(tail_unit(f"u{k}", f"t{k}"))
        lines.append(f"vp{k:<4} op{k:<4} 0      {{vdd-0.6}}\n")
        lines.append(f"vn{k:<4} on{k:<4} 0      {{vdd-0.6}}\n")
        lines.append(f"xs{k:<4} inp inn op{k} on{k} t{k} vcn 0 wlr_ota\n")
    return "".join(lines)


def mismatch_control():
    lines = ["dc vd -5m 5m 5m"]
    for k in range(1, MISMATCH_SLICES + 1):
        lines.append(f"let gm{k} = ((i(vp{k})[2] - i(vn{k})[2]) - (i(vp{k})[0] - i(vn{k})[0]))/10m")
    lines.append("print " + " ".join(f"gm{k}" for k in range(1, MISMATCH_SLICES + 1)))
    return "\n".join(lines) + "\n"


CORE_LOAD_BODY = SUPPLY + SECOND_REFERENCE + """
* ---------------------------------------------------------------- the core on its bias lines at codes 0 and 3
""" + "".join(f"""xbias{code} {reference:<6} 0 0 0 0 0 0 0 0 vbp{code} vcn{code} vcp{code} hold hold hold hold hold hold hold vdd 0 bias
vbs{code}   vbp{code}   vbpc{code}  0
vps{code}   vcp{code}   vcpc{code}  0
vns{code}   vcn{code}   vcnc{code}  0
vap{code}   ampc{code}  0      {{vdd-0.6}}
van{code}   amnc{code}  0      {{vdd-0.6}}
xcore{code} hold hold ampc{code} amnc{code} vbpc{code} vcpc{code} vcnc{code} {level} {level} {level} vdd 0 gm_core
""" for code, reference, level in ((0, "ibias", "0"), (3, "ibias2", "vdd")))

CORE_LOAD_CONTROL = """op
let vbp_load0 = i(vbs0)
let vcp_load0 = i(vps0)
let vcn_load0 = i(vns0)
let vbp_load3 = i(vbs3)
let vcp_load3 = i(vps3)
let vcn_load3 = i(vns3)
print vbp_load0 vcp_load0 vcn_load0 vbp_load3 vcp_load3 vcn_load3
"""

BIAS_INSTANCE = re.compile(r"^(xbias\w*)\s+\S+\s+\S+\s+\S+(?:\s+\S+){6}\s+(\S+)\s+(\S+)\s+(\S+)\s", re.MULTILINE)


def with_core_load(body, load):
    """body with the core's DC load on the lines of each of its bias cells.

    The core's gate switches and pull-ups leak into vbp and vcp. At the
    kit's minimum length they put some nA each into vbp at ff and 85 C,
    which moved every bias current. A block run's bias cell carries no
    core, so each gets the core's measured currents as sources on its lines.
    """
    instances = BIAS_INSTANCE.findall(body)
    if not instances:
        raise BlockError("a block run has no bias cell to load")
    lines = ["", "* ---------------------------------------------------------------- the core's load on the bias lines"]
    for name, vbp, vcn, vcp in instances:
        for line, node in (("vbp", vbp), ("vcp", vcp), ("vcn", vcn)):
            lines.append(f"i{line}_{name}  {node:<6} 0      dc {load[line]:.6e}")
    return body + "\n".join(lines) + "\n"


def capacitor_deck(sizes):
    body = ["", "* ---------------------------------------------------------------- one of each size"]
    control = ["ac lin 1 1k 1k"]
    for index, (cell, width, length) in enumerate(sizes):
        body.append(f"vm{index}   m{index}   0      dc 0 ac 1")
        body.append(f"xm{index}   m{index}   0      {cell} w={width} l={length}")
        control.append(f"let c{index} = -imag(i(vm{index}))/(2*pi*1k)")
    control.append("print " + " ".join(f"c{index}" for index in range(len(sizes))))
    return "\n".join(body) + "\n", "\n".join(control) + "\n"


# Bounds of the vdd current of each block run through vsup (uA), a factor of
# 2 beyond the live runs at tt, ss_cold, ff_hot and ss_hot_1v62 (signoff sim
# of the model bench, gm_core extracted), whose range is in the comment.
SUPPLY_UA = {
    "core_load":    (2.4,  15),      # 4.87 to 7.21
    "core":         (0.79, 4.7),     # 1.59 to 2.35
    "follower":     (0.58, 3.8),     # 1.03 to 2.21 over the dc sweep
    "follower_lp1": (0.31, 2.5),     # 0.62 to 1.26
    "follower_lp2": (0.26, 2.1),     # 0.52 to 1.05
    "follower_lp3": (0.23, 1.9),     # 0.47 to 0.97
    "servo_return": (0.93, 5.5),     # 1.85 to 2.75
    "trim":         (1.1,  6.6),     # 2.24 to 3.30
    "servo":        (0.93, 5.5),     # 1.86 to 2.76
    "mismatch":     (1.2,  7.2),     # 2.35 to 3.62 over the 20 draws
}

# Where the operating point of each analysis stands once it has run:
# keepopinfo writes the plot of an ac or noise analysis's own operating
# point just before the analysis's plots.
OP_PLOT_STEPS = {"op": 0, "dc": 0, "ac": 1, "noise": 2}


def with_op_check(body, control, supply, also=()):
    """control with benches/op_check.inc on the operating point of every analysis."""
    lines = [vbp for _, vbp, _, _ in BIAS_INSTANCE.findall(body)]
    if not lines:
        raise BlockError("a checked block run has no bias cell")
    lines += list(also)
    low, high = supply
    checked = [f"set op_vbp = ( {' '.join(lines)} )",
               f"set op_idd_min_ua = {low:g}",
               f"set op_idd_max_ua = {high:g}"]
    for line in control.splitlines():
        checked.append(line)
        words = line.split()
        steps = OP_PLOT_STEPS.get(words[0].lower()) if words else None
        if steps is not None:
            checked += ["setplot previous"] * steps + [f'.include "{OP_CHECK}"'] + ["setplot next"] * steps
    return "\n".join(checked) + "\n"


def deck(title, header, cells, body, control, supply=None, also=()):
    """A block run's deck; one with a bias cell checks each analysis's operating point.

    The input switch and the capacitors have no bias cell and no state other
    than the one their figures show, so they run unchecked.
    """
    options = []
    if BIAS_INSTANCE.search(body):
        if supply is None:
            raise BlockError(f"{title}: a block run with a bias cell has no supply range")
        control = with_op_check(body, control, supply, also)

        # At ss_cold every point of the dc sweeps needed gmin stepping with
        # the default gmin of 1e-12 S and none with 1e-13 S, for the same
        # figures to six digits and a tenth of the CPU time.
        options = [".option keepopinfo gmin=1e-13"]
    return "\n".join([
        f"* model block run: {title}",
        f".include {header}",
        f".include {cells}",
        body,
        *options,
        ".control",
        "set num_threads=1",
        control.rstrip(),
        ".endc",
        ".end",
    ]) + "\n"


def noise_bench_body(board):
    """benches/noise.sp with the run-time board in place of its own."""
    lines = NOISE_BENCH.read_text().splitlines()
    include = [k for k, line in enumerate(lines) if re.match(r'^\s*\.include\s+"?board\.spice"?\s*$', line)]
    if len(include) != 1:
        raise BlockError(f"{NOISE_BENCH}: no single .include of board.spice")
    lines[include[0]] = f".include {board}"
    check = [k for k, line in enumerate(lines) if re.match(r'^\s*\.include\s+"?op_check\.inc"?\s*$', line)]
    if len(check) != 1:
        raise BlockError(f"{NOISE_BENCH}: no single .include of op_check.inc")
    lines[check[0]] = f'.include "{OP_CHECK}"'
    if ".control" not in lines:
        raise BlockError(f"{NOISE_BENCH}: no .control section")
    return lines


def ip_noise_deck(board, header):
    lines = noise_bench_body(board)
    return "\n".join([lines[0], f".include {header}"] + lines[1:]) + "\n"


def ip_range_deck(board, header):
    """The noise bench at code 0, output noise over the dynamic-range band."""
    lines = noise_bench_body(board)
    start = lines.index(".control")
    body = [line for line in lines[1:start] if not line.strip().startswith(".param code")]
    settings = [line for line in lines[start:] if line.startswith("set op_")]
    if not settings:
        raise BlockError(f"{NOISE_BENCH}: no operating-point settings in its control section")
    low, high = model.RANGE_BAND
    return "\n".join(
        ["* model: output noise of the channel at code 0, 10 Hz to 100 kHz",
         f".include {header}"] + body + [".param code = 0",
         ".control",
         "set num_threads=1"] + settings + [
         f"noise v(outp,outn) vsig dec 50 {low:g} {high:g}",
         "setplot previous",
         "setplot previous",
         f'.include "{OP_CHECK}"',
         "setplot next",
         "wrdata ip_range_noise.dat onoise_spectrum inoise_spectrum",
         "setplot next",
         "let vout_uvrms = 1e6*onoise_total",
         "print vout_uvrms",
         ".endc",
         ".end"]) + "\n"


# ---------------------------------------------------------------- running

def run_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BlockError("ngspice is not on PATH")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit status {result.returncode}"
        raise BlockError(f"{name}: ngspice failed ({shown}); see {folder / (name + '.log')}")
    if TRANSIENT_OP.search(log):
        raise BlockError(f"{name}: the operating point fell back to a transient; see {name}.log")
    figures = read_figures(result.stdout, name)
    dead = [line.strip() for line in log.splitlines() if line.startswith("op_check: not live")]
    if dead or any(value != "1" for value in figures.values.get("op_live", [])):
        shown = dead[0] if dead else "op_live is not 1"
        raise BlockError(f"{name}: the operating point is not live ({shown}); see {name}.log")
    return figures


# ---------------------------------------------------------------- reading results

def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return Figures(figures, source)


class Figures:
    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, name):
        values = self.values.get(name)
        if not values:
            raise BlockError(f"{self.source}: {name} was not printed")
        if len(values) != 1:
            raise BlockError(f"{self.source}: {name} was printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise BlockError(f"{self.source}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{self.source}: {name} = {values[0]} is not finite")
        return value


def read_table(path, columns, least_rows=3):
    """A wrdata file of exactly columns numeric columns, scale column increasing."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such result file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(token) for token in line.split()]
        except ValueError:
            raise BlockError(f"{path}: line {number} is not numeric") from None
        if len(values) != columns:
            raise BlockError(f"{path}: line {number} has {len(values)} columns, {columns} expected")
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < least_rows:
        raise BlockError(f"{path}: {len(rows)} rows, at least {least_rows} expected")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BlockError(f"{path}: the first column does not increase")
    return table


def complex_columns(table, vectors):
    """(scale, [complex vector, ...]) from wrdata's scale, real, imaginary triples."""
    if table.shape[1] != 3 * vectors:
        raise BlockError(f"{table.shape[1]} columns for {vectors} complex vectors")
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.allclose(table[:, 3 * k], scale, rtol=1e-9, atol=0):
            raise BlockError("the scale columns of a complex table differ")
    return scale, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]


def spice_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BlockError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


# ---------------------------------------------------------------- fits

def slope_at_zero(v, current):
    """Slope at v = 0 from the two sweep points either side of it."""
    index = int(np.argmin(np.abs(v)))
    if abs(v[index]) > 1e-9 or index == 0 or index == v.size - 1:
        raise BlockError("the sweep has no point at 0 V with points either side")
    return float((current[index + 1] - current[index - 1]) / (v[index + 1] - v[index - 1]))


def small_signal_gm(v, current):
    gm = slope_at_zero(v, current)
    if not gm > 0:
        raise BlockError(f"the small-signal transconductance is {gm:.4g} S, not positive")
    return gm


def fit_transfer(v, current, tail, span=FIT_SPAN):
    """I_B, V_L and beta of Eq. 19 over |v| <= span."""
    inside = np.abs(v) <= span + 1e-9
    if np.count_nonzero(inside) < 10 or v[inside].min() > -0.9 * span or v[inside].max() < 0.9 * span:
        raise BlockError(f"the sweep does not cover +-{span} V")
    gm = small_signal_gm(v, current)
    guess = [tail, (2.0 / 3.0) * tail / gm, 2.0]

    def misfit(parameters):
        full_scale, linear_range, beta = parameters
        return (full_scale * model.transfer(model.argument(v[inside], linear_range), beta)
                - current[inside]) / tail

    result = least_squares(misfit, guess, bounds=([0.1 * tail, 0.01, 0.5], [10 * tail, 20.0, 20.0]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > FIT_TOLERANCE:
        raise BlockError(f"Eq. 19 does not fit the transfer (rms misfit {rms:.3g} of the tail)")
    full_scale, linear_range, beta = result.x
    return full_scale, linear_range, beta, rms


def fit_lag(f, transconductance, band=LAG_BAND):
    """g_m, lag and lag2 of g(s) = g_m / (1 + s lag + s^2 lag2) up to band."""
    inside = f <= band * 1.001
    if np.count_nonzero(inside) < 4:
        raise BlockError("too few ac points for the g(s) fit")
    gm = float(transconductance[0].real)
    if not gm > 0:
        raise BlockError(f"the ac transconductance is {gm:.4g} S, not positive")
    omega = 2.0 * np.pi * f[inside]
    ratio = gm / transconductance[inside] - 1.0
    lag = float(np.sum(omega * ratio.imag) / np.sum(omega ** 2))
    lag2 = float(-np.sum(omega ** 2 * ratio.real) / np.sum(omega ** 4))
    return gm, lag, lag2


def fit_noise(f, density, band=NOISE_FIT_BAND):
    """White level, 1/f coefficient and exponent of density = A + K / f^n."""
    inside = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if np.count_nonzero(inside) < 6:
        raise BlockError("too few noise points for the fit")
    values = density[inside]
    if np.any(values <= 0):
        raise BlockError("the noise density is not positive")
    frequency = f[inside]
    guess = [math.log(values[-1]), math.log(max(values[0] - values[-1], 1e-3 * values[0]) * frequency[0]), 1.0]

    def misfit(parameters):
        white, flicker, exponent = parameters
        return np.log((np.exp(white) + np.exp(flicker) / frequency ** exponent) / values)

    result = least_squares(misfit, guess, bounds=([-200, -200, 0.5], [0, 0, 1.5]))
    if not result.success:
        raise BlockError("the noise fit did not converge")
    white, flicker, exponent = result.x
    return math.exp(white), math.exp(flicker), float(exponent)


def capacitance_at(f, current, drive=1.0, at=CAPACITANCE_AT):
    index = int(np.argmin(np.abs(f - at)))
    if abs(f[index] - at) > 0.01 * at:
        raise BlockError(f"no ac point at {at:g} Hz")
    return float(current[index].imag / (2.0 * np.pi * f[index] * drive))


def interpolate_complex(f, values, points):
    return np.interp(points, f, values.real) + 1j * np.interp(points, f, values.imag)


# ---------------------------------------------------------------- block kinds

def slice_kind(folder, name, figures, drive_columns, lag_band=LAG_BAND):
    """A Slice from a slice deck's dc, ac and noise tables."""
    tail = figures["itail"]
    dc = read_table(folder / f"{name}_dc.dat", 2, least_rows=20)
    full_scale, linear_range, beta, rms = fit_transfer(dc[:, 0], dc[:, 1], tail)
    f, vectors = complex_columns(read_table(folder / f"{name}_ac.dat", 3 * drive_columns), drive_columns)
    gm, lag, lag2 = fit_lag(f, vectors[0], lag_band)
    noise = read_table(folder / f"{name}_noise.dat", 2, least_rows=10)
    density = (noise[:, 1] * np.abs(interpolate_complex(f, vectors[0], noise[:, 0]))) ** 2
    white, flicker, exponent = fit_noise(noise[:, 0], density)
    kind = model.Slice(
        tail=tail,
        full_scale=full_scale,
        linear_range=linear_range,
        beta=beta,
        devices=white / (2.0 * model.CHARGE * tail / 3.0),
        flicker=flicker,
        exponent=exponent,
        lag=lag,
        lag2=lag2,
        well_capacitance=capacitance_at(f, vectors[1], drive=0.5),
    )
    return kind, {"gm_ac": gm, "fit_rms": rms}, f, vectors


def source_kind(path, current, pair):
    """A Source from the inoise spectrum of a test current; pair for a floating source."""
    noise = read_table(path, 2, least_rows=10)
    density = ((2.0 if pair else 1.0) * noise[:, 1]) ** 2
    white, flicker, exponent = fit_noise(noise[:, 0], density)
    return model.Source(current=current, devices=white / (2.0 * model.CHARGE * current),
                        flicker=flicker, exponent=exponent)


def core_load_block(folder, header, cells):
    """DC currents that gm_core draws from vbp, vcp and vcn at codes 0 and 3."""
    figures = run_deck(folder, "core_load", deck("the core's load on the bias lines", header, cells,
                                                CORE_LOAD_BODY, CORE_LOAD_CONTROL, SUPPLY_UA["core_load"]))
    return {code: {line: figures[f"{line}_load{code}"] for line in ("vbp", "vcp", "vcn")}
            for code in (0, 3)}


def core_block(folder, header, cells, load):
    figures = run_deck(folder, "core", deck("G1 or G2 slice on its tail unit, with its load fingers",
                                           header, cells, with_core_load(CORE_BODY, load), CORE_CONTROL,
                                           SUPPLY_UA["core"]))
    kind, extra, f, vectors = slice_kind(folder, "core", figures, 4)
    output = -capacitance_at(f, vectors[2])
    load_output = -capacitance_at(f, vectors[3])
    kind = replace(kind, output_capacitance=output)
    loads = source_kind(folder / "core_loads_noise.dat", figures["iload"], pair=True)
    extra.update(kappa=figures["kappa"], load_output_capacitance=load_output,
                 excess=figures["iload"] - figures["iarm"])
    return kind, loads, extra


def follower_block(folder, header, cells, load, setting=0):
    """G3 at one lowpass setting, the bias cell's lp pins driven as the register drives them.

    The slice's internal poles follow its tail down, so the g(s) fit stops
    at LAG_BAND over 2 ** setting. Fitted up to 100 kHz at the 1.25 kHz
    setting, the lag came out negative at every corner.

    Every point of a block run's dc sweep takes gmin stepping at ss_cold,
    about 0.2 s a point, so settings 1 to 3 sweep in 20 mV steps. Against
    5 mV steps their fitted g_m moved by under 0.01 % and V_L by under 0.05 %.
    """
    setting = model.lowpass_setting(setting)
    name = follower_name(setting)
    title = f"G3 follower on its bias tail, lowpass setting {setting}"
    step = SWEEP_STEP_MV if setting == 0 else LOWPASS_STEP_MV
    figures = run_deck(folder, name, deck(title, header, cells, with_core_load(follower_body(setting), load),
                                          follower_control(name, step), SUPPLY_UA[name], also=["xbias.vb3"]))
    kind, extra, _, _ = slice_kind(folder, name, figures, 2, lag_band=LAG_BAND / 2 ** setting)
    extra.update(kappa=figures["kappa"])
    return kind, extra


def follower_name(setting):
    return "follower" if setting == 0 else f"follower_lp{setting}"


def servo_return_block(folder, header, cells, load):
    figures = run_deck(folder, "servo_return", deck("G5 on its bias tail, with its load fingers",
                                                   header, cells, with_core_load(SERVO_RETURN_BODY, load),
                                                   SERVO_RETURN_CONTROL, SUPPLY_UA["servo_return"]))
    kind, extra, _, _ = slice_kind(folder, "servo_return", figures, 2)
    loads = source_kind(folder / "servo_return_loads_noise.dat", figures["iload"], pair=True)
    extra.update(excess=figures["iload"] - figures["iarm"])
    return kind, loads, extra


def trim_block(folder, header, cells, load, excesses):
    body, control = trim_deck(excesses)
    figures = run_deck(folder, "trim", deck("cm_sense in its loop at each code", header, cells,
                                           with_core_load(body, load), control, SUPPLY_UA["trim"]))
    f, (into_amp,) = complex_columns(read_table(folder / "trim_ac.dat", 3), 1)
    trims = tuple(source_kind(folder / f"trim{code}_noise.dat", figures[f"itrim{code}"], pair=True)
                  for code in range(len(excesses)))
    return trims, -capacitance_at(f, into_amp, drive=0.5)


def servo_block(folder, header, cells, load):
    figures = run_deck(folder, "servo", deck("G4 on its bias tail, and the test buffer off",
                                            header, cells, with_core_load(SERVO_BODY, load), SERVO_CONTROL,
                                            SUPPLY_UA["servo"]))
    dc = read_table(folder / "servo_dc.dat", 2, least_rows=10)
    gm = abs(slope_at_zero(dc[:, 0], dc[:, 1]))
    if not gm > 0:
        raise BlockError("G4's transconductance is not positive")
    f, (into_well, into_buffer) = complex_columns(read_table(folder / "servo_ac.dat", 6), 2)
    noise = source_kind(folder / "servo_noise.dat", figures["itail"], pair=False)
    return gm, noise, capacitance_at(f, into_well, drive=0.5), -capacitance_at(f, into_buffer), figures["itail"]


def switch_block(folder, header, cells):
    figures = run_deck(folder, "switch", deck("input switch on", header, cells, SWITCH_BODY,
                                             SWITCH_CONTROL))
    resistance = figures["rswitch"]
    if not resistance > 0:
        raise BlockError(f"switch resistance {resistance:.4g} Ohm is not positive")
    return resistance


def mismatch_block(folder, header, cells, load, seeds=MISMATCH_SEEDS):
    """Relative sigma of a slice's g_m against the others of its draw.

    The sign-off header holds MC_MM_SWITCH=0 when a bench runs without
    samples, so each draw here gets its own copy of the header with
    mismatch on and a fixed seed of its own.
    """
    text = Path(header).read_text()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise BlockError(f"{header}: no '.param MC_MM_SWITCH=0' line to switch mismatch on")
    if not re.search(r"^\.option\b.*\bseed\s*=\s*\d+", text, re.MULTILINE | re.IGNORECASE):
        raise BlockError(f"{header}: no '.option seed=N' line")
    draws = []
    for seed in seeds:
        copy = re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", r"\g<1>1", text,
                      flags=re.MULTILINE | re.IGNORECASE)
        copy = re.sub(r"^(\.option\b.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", copy,
                      flags=re.MULTILINE | re.IGNORECASE)
        path = folder / f"header_mismatch_{seed}.spice"
        path.write_text(copy)
        figures = run_deck(folder, f"mismatch_{seed}",
                           deck(f"slice g_m spread, mismatch seed {seed}", path.name, cells,
                                with_core_load(mismatch_body(), load), mismatch_control(),
                                SUPPLY_UA["mismatch"]))
        draws.append([figures[f"gm{k}"] for k in range(1, MISMATCH_SLICES + 1)])
    return np.array(draws)


def spread_of(draws):
    draws = np.asarray(draws, float)
    if draws.ndim != 2 or draws.shape[1] < 2 or np.any(draws <= 0):
        raise BlockError("the mismatch draws are not positive transconductances")
    relative = draws / draws.mean(axis=1, keepdims=True) - 1.0
    return float(np.sqrt(np.sum(relative ** 2) / (draws.shape[0] * (draws.shape[1] - 1))))


def sampled_gain_errors(draws):
    """Gain error of each draw at each code, slices placed as in gm_core."""
    draws = np.asarray(draws, float)
    second = draws[:, MISMATCH_SLICES - 1]
    return {code: 20.0 * np.log10(draws[:, :2 ** code].sum(axis=1) / (2 ** code * second))
            for code in range(4)}


# ---------------------------------------------------------------- capacitors of the netlist

def subcircuits(lines):
    found = {}
    for name, body in netlist.blocks(lines):
        if name:
            ports = [word.lower() for word in body[0].split()[2:] if "=" not in word]
            found[name] = (ports, body[1:-1])
    return found


def capacitors(lines):
    """Every capacitor of the board as (net, net, value or MIM size, cells on its path)."""
    cells = subcircuits(lines)
    top = [body[0] for name, body in netlist.blocks(lines) if name is None]
    found = []

    def visit(body, rename, path, within):
        for line in body:
            words = line.split()
            element = words[0].lower()
            if element.startswith("c") and len(words) >= 4:
                found.append((rename(words[1]), rename(words[2]), spice_value(words[3]), within))
            elif element.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                options = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                cell = nodes[-1].lower()
                if cell.startswith("sky130_fd_pr__cap_mim"):
                    size = (cell, float(options.get("w", 1)), float(options.get("l", 1)))
                    found.append((rename(nodes[0]), rename(nodes[1]), size, within))
                elif cell in cells:
                    ports, inner = cells[cell]
                    if len(ports) != len(nodes) - 1:
                        raise BlockError(f"{path}{element}: {len(nodes) - 1} nodes for {cell}'s {len(ports)} ports")
                    mapping = dict(zip(ports, [rename(node) for node in nodes[:-1]]))
                    prefix = f"{path}{element}."
                    visit(inner, lambda net, mapping=mapping, prefix=prefix:
                          mapping.get(net.lower(), "0" if net == "0" else prefix + net.lower()),
                          prefix, within | {cell})

    visit(top, lambda net: net.lower(), "", frozenset())
    return found


def node_capacitance(found, values, node, partner=None, excluded=MEASURED_WHOLE):
    """Each side's capacitance of node, a capacitor to partner counted twice."""
    total = 0.0
    seen = False
    for first, second, value, within in found:
        if within & excluded or node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        capacitance = values[value] if isinstance(value, tuple) else value
        total += 2.0 * capacitance if other == partner else capacitance
        seen = True
    if not seen:
        raise BlockError(f"no capacitor found on {node}")
    return total


# ---------------------------------------------------------------- the bench

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]))


def write_cells(board_path, folder):
    lines = netlist.flatten(board_path)
    defined = {name: body for name, body in netlist.blocks(lines) if name}
    wanted, queue = [], list(BLOCK_CELLS)
    while queue:
        name = queue.pop(0)
        if name in wanted:
            continue
        if name not in defined:
            raise BlockError(f"the run-time board defines no {name}")
        wanted.append(name)
        queue += sorted(netlist.instanced(defined[name]) & set(defined))
    path = folder / "model_cells.spice"
    path.write_text("* Cells of the model's block runs, from the run-time board\n"
                    + "\n".join(line for name in wanted for line in defined[name]) + "\n")
    return lines, path.name


def build(folder, header, netlist_path, temperature):
    """Every block run, the channel and the figures of the fits."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    board = folder / "board.spice"
    try:
        board.write_text(netlist.board(netlist_path))
    except netlist.NetlistError as error:
        raise BlockError(str(error)) from None
    lines, cells = write_cells(board, folder)

    # Blocks, their bias lines loaded as the core loads them at code 3
    loads_by_code = core_load_block(folder, header, cells)
    load = loads_by_code[3]
    core, core_loads, core_extra = core_block(folder, header, cells, load)
    settings = [follower_block(folder, header, cells, load, setting)
                for setting in range(len(model.LOWPASS_EDGES))]
    follower, follower_extra = settings[0]
    servo_return, servo_loads, servo_return_extra = servo_return_block(folder, header, cells, load)
    excesses = [(model.Channel.slices(code) + 1) * core_extra["excess"] + servo_return_extra["excess"]
                for code in range(4)]
    trims, trim_capacitance = trim_block(folder, header, cells, load, excesses)
    servo_gm, servo_noise, servo_well, buffer_input, servo_tail = servo_block(folder, header, cells, load)
    switch = switch_block(folder, header, cells)
    draws = mismatch_block(folder, header, cells, load)

    # Capacitors of the netlist, valued at the corner
    found = capacitors(lines)
    sizes = sorted({value for _, _, value, _ in found if isinstance(value, tuple)})
    body, control = capacitor_deck(sizes)
    figures = run_deck(folder, "capacitors", deck("the MIM sizes of the netlist", header, cells,
                                                 body, control))
    values = {size: figures[f"c{index}"] for index, size in enumerate(sizes)}
    amp = 0.5 * (node_capacitance(found, values, AMP, AMP_N) + node_capacitance(found, values, AMP_N, AMP))
    out = 0.5 * (node_capacitance(found, values, OUTP, OUTN) + node_capacitance(found, values, OUTN, OUTP))
    srv = node_capacitance(found, values, SRV)

    # Device capacitance from the block runs
    outputs = 10
    amp_devices = (core.well_capacitance + follower.well_capacitance + trim_capacitance
                   + outputs * (core.output_capacitance + core_extra["load_output_capacitance"]))
    # Out carries the follower's inn well and two cascode drains, taken as
    # the slice's well and output and a load finger's output.
    out_devices = (follower.well_capacitance + core.output_capacitance
                   + core_extra["load_output_capacitance"] + servo_well + buffer_input)
    srv_devices = servo_return.well_capacitance

    channel = model.Channel(
        core=core, follower=follower, servo_return=servo_return, servo_gm=servo_gm,
        core_loads=core_loads, servo_loads=servo_loads, trim=trims, servo_noise=servo_noise,
        amp_capacitance=amp + amp_devices, out_capacitance=out + out_devices,
        srv_capacitance=srv + srv_devices, switch_resistance=switch,
        temperature=temperature + 273.15, followers=tuple(kind for kind, _ in settings))
    details = {
        "core": core_extra, "follower": follower_extra, "servo_return": servo_return_extra,
        "followers": [extra for _, extra in settings],
        "servo_tail": servo_tail, "draws": draws, "core_load": loads_by_code,
        "netlist_capacitance": {"amp": amp, "out": out, "srv": srv},
        "device_capacitance": {"amp": amp_devices, "out": out_devices, "srv": srv_devices},
    }
    return channel, details


def transistor_noise(folder, header):
    board = folder / "board.spice"
    figures = run_deck(folder, "ip_noise", ip_noise_deck(board, header))
    return figures["vin_uvrms"]


def transistor_range(folder, header):
    board = folder / "board.spice"
    figures = run_deck(folder, "ip_range", ip_range_deck(board, header))
    table = read_table(folder / "ip_range_noise.dat", 4, least_rows=20)
    f, output, referred = table[:, 0], table[:, 1], table[:, 3]
    gain = float(np.interp(3.0, np.log10(f), output / referred))
    signal = model.FULL_SCALE_PP / (2.0 * math.sqrt(2.0)) * gain
    return 20.0 * math.log10(signal / (1e-6 * figures["vout_uvrms"])), figures["vout_uvrms"]


def record(channel, details, corner):
    return {"corner": corner, "channel": asdict(channel),
            "draws": np.asarray(details["draws"]).tolist()}


def figures_of(channel, details, transistors_uvrms, range_db, range_uvrms):
    modelled = 1e6 * replace(channel, source_resistance=SOURCE_OHMS).input_noise_rms(3)
    spread = spread_of(details["draws"])
    sampled = sampled_gain_errors(details["draws"])
    fhp, flp = channel.edges(3)
    core, follower, servo_return = channel.core, channel.follower, channel.servo_return
    rows = [
        ("noise_delta_db",        20.0 * math.log10(modelled / transistors_uvrms)),
        ("dr_0db_db",             channel.dynamic_range_db(0)),
        ("noise_model_uvrms",     modelled),
        ("noise_transistors_uvrms", transistors_uvrms),
        ("dr_0db_transistors_db", range_db),
        ("vout_0db_model_uvrms",  1e6 * channel.output_noise_rms(0)),
        ("vout_0db_transistors_uvrms", range_uvrms),
        ("core_tail_na",          1e9 * core.tail),
        ("core_gm_ns",            1e9 * core.gm),
        ("core_vl_v",             core.linear_range),
        ("core_beta",             core.beta),
        ("core_kappa",            details["core"]["kappa"]),
        ("core_n",                core.devices),
        ("core_flicker_a2",       core.flicker),
        ("core_flicker_exponent", core.exponent),
        ("core_pole_khz",         1e-3 / (2.0 * math.pi * core.lag)),
        ("loads_n",               channel.core_loads.devices),
        ("follower_tail_na",      1e9 * follower.tail),
        ("follower_gm_ns",        1e9 * follower.gm),
        ("follower_vl_v",         follower.linear_range),
        ("follower_beta",         follower.beta),
        ("follower_kappa",        details["follower"]["kappa"]),
        ("follower_n",            follower.devices),
        ("follower_flicker_a2",   follower.flicker),
        ("servo_return_gm_ns",    1e9 * servo_return.gm),
        ("servo_return_vl_v",     servo_return.linear_range),
        ("servo_return_n",        servo_return.devices),
        ("servo_gm_ns",           1e9 * channel.servo_gm),
        ("trim_code0_na",         1e9 * channel.trim[0].current),
        ("trim_code3_na",         1e9 * channel.trim[3].current),
        ("trim_n",                channel.trim[3].devices),
        ("core_load_vbp_code0_na", 1e9 * details["core_load"][0]["vbp"]),
        ("core_load_vbp_code3_na", 1e9 * details["core_load"][3]["vbp"]),
        ("amp_pf",                1e12 * channel.amp_capacitance),
        ("out_pf",                1e12 * channel.out_capacitance),
        ("srv_pf",                1e12 * channel.srv_capacitance),
        ("gm_spread_pct",         100.0 * spread),
        ("fhp_hz",                fhp),
        ("flp_hz",                flp),
    ]
    for code in range(4):
        rows += [
            (f"gain_db_code{code}",          channel.gain_db(code)),
            (f"gain_err_db_code{code}",      channel.gain_error_db(code)),
            (f"gain_sigma_db_code{code}",    channel.gain_sigma_db(code, spread)),
            (f"gain_sigma_draws_db_code{code}", float(np.std(sampled[code], ddof=1))),
        ]
    return rows


# ---------------------------------------------------------------- lowpass settings

def lowpass_figures(channel):
    """Edge, input noise and dynamic range of the model at each lowpass setting.

    The input noise is taken with the noise bench's source resistors, as
    noise_model_uvrms is, and the dynamic range over RANGE_BAND at every
    setting.
    """
    with_source = replace(channel, source_resistance=SOURCE_OHMS)
    found = []
    for setting, nominal in enumerate(model.LOWPASS_EDGES):
        follower = channel.follower_at(setting)
        _, edge = channel.edges(3, setting)
        found.append({
            "setting":    setting,
            "nominal":    nominal,
            "edge":       edge,
            "ratio":      edge / nominal,
            "tail":       follower.tail,
            "gm":         follower.gm,
            "noise":      with_source.input_noise_rms(3, model.NOISE_BAND, setting),
            "noise_edge": with_source.input_noise_rms(3, (model.NOISE_BAND[0], nominal), setting),
            "range":      channel.dynamic_range_db(0, model.RANGE_BAND, setting=setting),
        })
    return found


def worst_edge_ratio(ratios):
    """Index and value of the edge ratio farthest from 1 on a log scale."""
    ratios = [float(ratio) for ratio in ratios]
    if not ratios or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise BlockError(f"edge ratios {ratios} are not positive numbers")
    index = max(range(len(ratios)), key=lambda k: abs(math.log(ratios[k])))
    return index, ratios[index]


def lowpass_rows(channel, details, settings):
    rows = []
    for item in settings:
        suffix = f"_lp{item['setting']}"
        rows += [
            ("model_lp_edge_hz" + suffix,        item["edge"]),
            ("model_lp_edge_ratio" + suffix,     item["ratio"]),
            ("model_lp_noise_uvrms" + suffix,    1e6 * item["noise"]),
            ("model_lp_noise_edge_uvrms" + suffix, 1e6 * item["noise_edge"]),
            ("model_dr_db" + suffix,             item["range"]),
        ]
    for item in settings[1:]:
        follower = channel.follower_at(item["setting"])
        suffix = f"_lp{item['setting']}"
        rows += [
            ("follower_tail_na" + suffix,        1e9 * follower.tail),
            ("follower_gm_ns" + suffix,          1e9 * follower.gm),
            ("follower_vl_v" + suffix,           follower.linear_range),
            ("follower_n" + suffix,              follower.devices),
            ("follower_flicker_a2" + suffix,     follower.flicker),
            ("follower_kappa" + suffix,          details["followers"][item["setting"]]["kappa"]),
            ("follower_lag_us" + suffix,         1e6 * follower.lag),
        ]
    index, ratio = worst_edge_ratio([item["ratio"] for item in settings])
    rows += [("model_lp_edge_ratio_worst", ratio), ("model_lp_edge_ratio_worst_setting", index)]
    return rows


def lowpass_table(settings):
    lines = ["model_bench: lowpass settings (model, G3 from its block run at each setting)",
             f"  {'lp':>2} {'nominal':>9} {'edge':>9} {'ratio':>6} {'G3 tail':>8} {'G3 g_m':>8}"
             f" {'vin 100 Hz-10 kHz':>18} {'vin 100 Hz-edge':>16} {'DR code 0':>10}",
             f"  {'':>2} {'kHz':>9} {'kHz':>9} {'':>6} {'nA':>8} {'nS':>8}"
             f" {'uVrms':>18} {'uVrms':>16} {'dB':>10}"]
    for item in settings:
        lines.append(f"  {item['setting']:>2} {1e-3 * item['nominal']:>9.2f} {1e-3 * item['edge']:>9.3f}"
                     f" {item['ratio']:>6.3f} {1e9 * item['tail']:>8.1f} {1e9 * item['gm']:>8.1f}"
                     f" {1e6 * item['noise']:>18.1f} {1e6 * item['noise_edge']:>16.1f} {item['range']:>10.2f}")
    return "\n".join(lines)


def shares_table(channel):
    lines = ["model_bench: noise shares by source (power, %)",
             f"  {'source':<10} {'input 100 Hz-10 kHz, code 3':>28} {'output 10 Hz-100 kHz, code 0':>30}"]
    code3 = channel.noise_shares(3, model.NOISE_BAND, "input")
    code0 = channel.noise_shares(0, model.RANGE_BAND, "output")
    for name in code3:
        lines.append(f"  {name:<10} {100 * code3[name]:>28.2f} {100 * code0[name]:>30.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eurygain.model_bench",
                                     description="Fit the channel model at the sign-off corner "
                                                 "and compare its noise with .noise.")
    parser.parse_args(argv)
    try:
        folder, header, netlist_path, temperature = environment()
        channel, details = build(folder, header, netlist_path, temperature)
        transistors = transistor_noise(folder, header)
        range_db, range_uvrms = transistor_range(folder, header)
        rows = figures_of(channel, details, transistors, range_db, range_uvrms)
        settings = lowpass_figures(channel)
        rows += lowpass_rows(channel, details, settings)
    except (BlockError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    (folder / "model_parameters.json").write_text(
        json.dumps(record(channel, details, os.environ.get("SIGNOFF_CORNER", "")), indent=1) + "\n")
    print(shares_table(channel))
    print(lowpass_table(settings))
    for name, value in rows:
        if not math.isfinite(value):
            print(f"model_bench: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + time_of_self():.1f}")
    return 0


def time_of_self():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
