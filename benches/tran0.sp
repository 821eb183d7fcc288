* tran0: distortion and gain at code 0, 400 mVpp differential at 1 kHz
* ============================================================================
* tran0.sp
* Distortion and gain at code 0
* ============================================================================

.include "board.spice"
.param code = 0
.param vpp  = 0.4

* ---------------------------------------------------------------- input tone from 0.2 ms
vinp   sigp   vcmsrc dc 0 sin(0 {vpp/4} 1k 0.2m 0 0)
vinn   sign   vcmsrc dc 0 sin(0 {-vpp/4} 1k 0.2m 0 0)
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

.option klu
.tran 1u 6m 0 2u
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
wrdata tran.dat v(outp)-v(outn) v(inp)-v(inn) (v(xdut.amp)+v(xdut.amp_n))/2
.endc
.end
