* cmfb: common-mode loop gain of the gain stage, opened at cm_sense's wells
* ============================================================================
* cmfb.sp
* Phase margin and trim transconductance of the common-mode loop
* ============================================================================

.include "../cells/gain_stage.spice"
.include "../cells/bias.spice"
.param code = 3

* ---------------------------------------------------------------- supply, bias, references
vsup   vdd    0      {vdd}
vref   vcmsrc 0      {vdd-0.6}
rvcm   vcmsrc vcm    10k
bibias ibias  0      i='100n*(temper+273.15)/300.15'
xbias  ibias  0 0 0 0 0 0 0 0 vbp vcn vcp itail3p itail3n itail4 itail5 amp amp_n ibuf vdd 0 bias
rl4    itail4 0      1g
rlb    ibuf   0      1meg

* ---------------------------------------------------------------- gain code, inputs and servo at rest
ven1   en1    0      {(code>=1) ? vdd : 0}
ven2   en2    0      {(code>=2) ? vdd : 0}
ven4   en4    0      {(code>=3) ? vdd : 0}
rg1p   vcmsrc g1p    1k
rg1n   vcmsrc g1n    1k
rsrv   vcmsrc srv    1meg
csrv   srv    0      4p

* ---------------------------------------------------------------- stage, its loads, the opened loop
* The inductors close the loop at DC and open it above a millihertz; the
* capacitors carry the test signal onto the sense wells only.
xstage g1p g1n amp amp_n sense_p sense_n outp outn srv vcm vbp vcp vcn en1 en2 en4
+      itail3p itail3n itail5 vdd 0 gain_stage
cloadp outp   0      1p
cloadn outn   0      1p
lbrkp  amp    sense_p 1t
lbrkn  amp_n  sense_n 1t
cinjp  inj    sense_p 1
cinjn  inj    sense_n 1
vinj   inj    0      dc 0 ac 1
iinjp  0      amp    dc 0 ac 0
iinjn  0      amp_n  dc 0 ac 0

* ac solves the operating point again, and keepopinfo leaves the state that
* it used for the check.
.option keepopinfo klu

.control
set num_threads=1
set op_vbp = vbp
set op_amp = amp
set op_amp_n = amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

save all @m.xstage.xcm.xmp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xstage.xcm.xsp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xstage.xcm.xsp0.msky130_fd_pr__pfet_01v8[id]
op
.include "op_check.inc"
let trim_sink_na = 1e9*@m.xstage.xcm.xmp.msky130_fd_pr__nfet_01v8_lvt[id]
let trim_source_na = 1e9*(abs(@m.xstage.xcm.xsp3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xstage.xcm.xsp0.msky130_fd_pr__pfet_01v8[id]))
let trim_net_na = trim_sink_na - trim_source_na
let cm_offset_mv = 1000*((v(amp)+v(amp_n))/2 - v(vcm))
print trim_sink_na trim_net_na cm_offset_mv

* Loop gain T = -(amp + amp_n) / (sense_p + sense_n), from 1 mHz so that
* its sign at DC is read before the dominant pole.
ac dec 50 1m 10meg
setplot previous
.include "op_check.inc"
setplot next
let loop = -(v(amp)+v(amp_n))/(v(sense_p)+v(sense_n))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac ugf_deg find loop_deg at=ugf_hz
meas ac loop_2k find loop_mag at=2e3
let pm = 180 + ugf_deg
if real(loop[0]) < 0
  let pm = pm - 360
end
echo "pm_deg = $&pm"
set loop_2k_now = $&loop_2k

* Impedance of each node to a common-mode current with the loop open gives
* the trim's transconductance a node at 2 kHz, T / Z.
alter vinj acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac lin 1 2k 2k
setplot previous
.include "op_check.inc"
setplot next
let znode = mag((v(amp)+v(amp_n))/2)
let trim_gm_2k_ns = 1e9*$loop_2k_now/znode
print trim_gm_2k_ns
.endc
.end
