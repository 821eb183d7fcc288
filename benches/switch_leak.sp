* switch_leak: current that the bias-line switches put into vbp, vcp and vb3
* ============================================================================
* switch_leak.sp
* Switch leakage into the bias lines
* ============================================================================

.include "../cells/bias.spice"
.include "../cells/gm_core.spice"

* ---------------------------------------------------------------- supply and hold level
vsup   vdd    0      {vdd}
vhold  hold   0      {vdd-0.6}

* ---------------------------------------------------------------- one bias cell and core a state
* The core hangs on its bias cell's lines through ammeters, with its wells
* and outputs at vdd - 0.6 V as in the model bench's core load run.
.subckt leak_state vbp vcp en buf vdd hold
vib    ibias  ibs    0
bib    ibs    0      i = 100n * (temper+273.15)/300.15
xbias  ibias  buf buf buf buf buf en en buf vbp vcn vcp hold hold hold hold hold hold hold vdd 0 bias
vbs    vbp    vbpc   0
vps    vcp    vcpc   0
xcore  hold   hold   hold hold vbpc vcpc vcn en en en vdd 0 gm_core
.ends leak_state

* State 0o is code 0 with the test buffer off, 3b code 3 with it on. fast
* and the lowpass setting follow buf_en (lp 0 or 3), and the trim's low
* bits follow the code (trim 0, 3, -4 and -1 in the four states), so every
* switch is met both on and off.
ven0   en0    0      0
ven3   en3    0      {vdd}
vbufo  bufo   0      0
vbufb  bufb   0      {vdd}

x0o    vbp0o  vcp0o  en0    bufo   vdd hold leak_state
x3o    vbp3o  vcp3o  en3    bufo   vdd hold leak_state
x0b    vbp0b  vcp0b  en0    bufb   vdd hold leak_state
x3b    vbp3b  vcp3b  en3    bufb   vdd hold leak_state

.control
set num_threads=1
op

* ---------------------------------------------------------------- live operating point
* A failed operating point can land on a dead bias with vbp near vdd,
* where every switch leaks less. No figure is printed then.
let live = 1
foreach state 0o 3o 0b 3b
  let vbp_drop = v(vdd) - v(vbp{$state})
  let diode_share = abs(@m.x{$state}.xbias.xref.msky130_fd_pr__pfet_01v8[id])/i(v.x{$state}.vib)
  if vbp_drop < 0.4
    echo "error: vbp of state $state sits $&vbp_drop V below vdd, the bias is not live"
    let live = 0
  end
  if diode_share < 0.1
    echo "error: the reference diode of state $state carries $&diode_share of ibias, the bias is not live"
    let live = 0
  end
end

* ---------------------------------------------------------------- current into each line
* Into vbp, ibias less the reference diode's current. Into vcp, the
* cascode bias sink less its diode's. Into d4p, the G4 tail line, the
* divider's four sink fingers less its diode's. The core's share is read
* from its ammeters. Each figure is the state of largest magnitude, with
* current into the line positive.
let vbp_na = 0
let vcp_na = 0
let core_vbp_na = 0
let core_vcp_na = 0
let bias_vbp_na = 0
let d4p_na = 0
foreach state 0o 3o 0b 3b
  let reference = abs(@m.x{$state}.xbias.xref.msky130_fd_pr__pfet_01v8[id])
  let into_vbp = 1e9*(i(v.x{$state}.vib) - reference)
  let core_vbp = -1e9*i(v.x{$state}.vbs)
  let bias_vbp = into_vbp - core_vbp

  let sink = abs(@m.x{$state}.xbias.xcpk.msky130_fd_pr__nfet_01v8_lvt[id])
  let diode = abs(@m.x{$state}.xbias.xcpd.msky130_fd_pr__pfet_01v8_lvt[id])
  let into_vcp = 1e9*(sink - diode)
  let core_vcp = -1e9*i(v.x{$state}.vps)

  let divider = abs(@m.x{$state}.xbias.xdn1a.msky130_fd_pr__nfet_01v8_lvt[id])
  let divider = divider + abs(@m.x{$state}.xbias.xdn1b.msky130_fd_pr__nfet_01v8_lvt[id])
  let divider = divider + abs(@m.x{$state}.xbias.xdn1c.msky130_fd_pr__nfet_01v8_lvt[id])
  let divider = divider + abs(@m.x{$state}.xbias.xdn1d.msky130_fd_pr__nfet_01v8_lvt[id])
  let into_d4p = 1e9*(divider - abs(@m.x{$state}.xbias.xdp10.msky130_fd_pr__pfet_01v8[id]))

  echo "state $state: vbp $&into_vbp nA (core $&core_vbp), vcp $&into_vcp nA (core $&core_vcp), d4p $&into_d4p nA"
  if abs(into_vbp) > abs(vbp_na)
    let vbp_na = into_vbp
  end
  if abs(into_vcp) > abs(vcp_na)
    let vcp_na = into_vcp
  end
  if abs(core_vbp) > abs(core_vbp_na)
    let core_vbp_na = core_vbp
  end
  if abs(core_vcp) > abs(core_vcp_na)
    let core_vcp_na = core_vcp
  end
  if abs(bias_vbp) > abs(bias_vbp_na)
    let bias_vbp_na = bias_vbp
  end
  if abs(into_d4p) > abs(d4p_na)
    let d4p_na = into_d4p
  end
end
* ---------------------------------------------------------------- current through the off switches of vb3
* An off group's transmission gate carries only leakage, into vb3 from an
* off diode group and out of it into an off trim group.
let vb3_na = 0
let into_vb3_0o = 0
let into_vb3_0o = into_vb3_0o + 1e9*(abs(@m.x0o.xbias.xsd1p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0o.xbias.xsd1n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_0o = into_vb3_0o + 1e9*(abs(@m.x0o.xbias.xsd2p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0o.xbias.xsd2n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_0o = into_vb3_0o + 1e9*(abs(@m.x0o.xbias.xsd3p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0o.xbias.xsd3n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_0o = into_vb3_0o - 1e9*(abs(@m.x0o.xbias.xsk2p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0o.xbias.xsk2n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_0o = into_vb3_0o - 1e9*(abs(@m.x0o.xbias.xsk1p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0o.xbias.xsk1n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_3o = 0
let into_vb3_3o = into_vb3_3o + 1e9*(abs(@m.x3o.xbias.xsd1p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x3o.xbias.xsd1n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_3o = into_vb3_3o + 1e9*(abs(@m.x3o.xbias.xsd2p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x3o.xbias.xsd2n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_3o = into_vb3_3o + 1e9*(abs(@m.x3o.xbias.xsd3p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x3o.xbias.xsd3n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_0b = 0
let into_vb3_0b = into_vb3_0b - 1e9*(abs(@m.x0b.xbias.xsk4p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0b.xbias.xsk4n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_0b = into_vb3_0b - 1e9*(abs(@m.x0b.xbias.xsk2p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0b.xbias.xsk2n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_0b = into_vb3_0b - 1e9*(abs(@m.x0b.xbias.xsk1p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x0b.xbias.xsk1n.msky130_fd_pr__nfet_01v8_lvt[id]))
let into_vb3_3b = 0
let into_vb3_3b = into_vb3_3b - 1e9*(abs(@m.x3b.xbias.xsk4p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x3b.xbias.xsk4n.msky130_fd_pr__nfet_01v8_lvt[id]))
foreach state 0o 3o 0b 3b
  let into_vb3 = into_vb3_{$state}
  echo "state $state: vb3 $&into_vb3 nA through the off switches"
  if abs(into_vb3) > abs(vb3_na)
    let vb3_na = into_vb3
  end
end

let vbp_v = v(vbp3o)
if live > 0.5
  print vbp_na vcp_na core_vbp_na core_vcp_na bias_vbp_na d4p_na vb3_na vbp_v
end
.endc
.end
