* curves_ac: gain against frequency at one code, for the datasheet
* ============================================================================
* curves_ac.sp
* Gain against frequency at one code
* ============================================================================

.include "board.spice"
.param code = 3

* ---------------------------------------------------------------- input, 1 V differential ac
vinp   sigp   vcmsrc dc 0 ac 0.5
vinn   sign   vcmsrc dc 0 ac -0.5
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 g0src  0      {(code==1 || code==3) ? vdd : 0}
vgain1 g1src  0      {(code>=2) ? vdd : 0}
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* ac solves its own operating point, and keepopinfo leaves it for the check.
.option keepopinfo

.control
set num_threads=1
set op_vbp = xdut.vbp
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

save v(outp) v(outn) v(vdd) v(xdut.vbp) v(xdut.amp) v(xdut.amp_n) v(vcm) vsup#branch
ac dec 20 1 1meg
setplot previous
.include "op_check.inc"
setplot next
let gain_db = db(v(outp)-v(outn))
wrdata gain.dat gain_db
meas ac gain_1k_db find gain_db at=1e3
print gain_1k_db
.endc
.end
