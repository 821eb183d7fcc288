* thd_mm: distortion of one mismatch sample, gain set by the gain pins
* ============================================================================
* thd_mm.sp
* Distortion at code and amplitude set by parameters
* ============================================================================
* The tone starts at zero phase from the settled operating point and runs
* five periods; THD is taken on the last four. The register stays in reset
* and the gain pins set the code, so no frame is simulated. The reference
* column is the input times the code's nominal gain, so the post's gain
* figures are the error from nominal. tran0.sp starts its tone at 0.2 ms
* and runs 6 ms; this deck is its own so that each of the twenty mismatch
* runs is a sixth shorter.

.include "board.spice"
.param code = 0
.param vpp  = 0.4

* ---------------------------------------------------------------- input tone from the operating point
vinp   sigp   vcmsrc dc 0 sin(0 {vpp/4} 1k 0 0 0)
vinn   sign   vcmsrc dc 0 sin(0 {-vpp/4} 1k 0 0 0)
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* ---------------------------------------------------------------- code as a number for the control section
vcode  codev  0      {code}
rcode  codev  0      1meg

.option klu
.tran 1u 5m 0 2u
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
let nominal = 2^v(codev)[0]
wrdata tran.dat v(outp)-v(outn) nominal*(v(inp)-v(inn)) (v(xdut.amp)+v(xdut.amp_n))/2
.endc
.end
