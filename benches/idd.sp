* idd: supply current at code 3 with the test buffer off
* ============================================================================
* idd.sp
* Supply current at code 3, buffer off
* ============================================================================

.include "board.spice"
.param code = 3

* ---------------------------------------------------------------- input at rest
rinp   vcmsrc inp    1k
rinn   vcmsrc inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* A failed operating point falls back to a transient one and can leave the
* latches between states, so the register is held in reset and the current
* is averaged over the second half of the run.
.tran 1u 400u
.control
set op_first
set op_vbp = xdut.vbp
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12
run
.include "op_check.inc"
meas tran isup avg i(vsup) from=200u to=400u
let idd_ua = -1e6*isup
print idd_ua
.endc
.end
