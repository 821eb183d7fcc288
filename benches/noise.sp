* noise: input-referred noise of the channel at code 3, 100 Hz to 10 kHz
* ============================================================================
* noise.sp
* Input-referred noise at code 3
* ============================================================================

.include "board.spice"
.param code = 3

* ---------------------------------------------------------------- input, one source across the pair
vsig   sigp   vcmsrc dc 0 ac 1
rinp   sigp   inp    1k
rinn   vcmsrc inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* The noise analysis repeats the operating point, which fails to converge at
* reltol 1e-4 with the servo loop closed, so this deck relaxes it to 3e-3
* (1e-3 still failed at ff_hot). The default sparse solver is kept because
* .noise gives wrong results with KLU.
.option reltol=3e-3

* At sf the noise analysis's own operating point failed every stepping and
* fell back to a transient one with the bias dead, even after a converged
* op, which it does not reuse. A nodeset on vbp, and gmin stepped down by
* 30 at a time rather than 10, bring it to the live state, and keepopinfo
* leaves the state that it used for the check.
.option keepopinfo gminfactor=30
.nodeset v(xdut.vbp) = {vdd-1}

.control
set num_threads=1
set op_vbp = xdut.vbp
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

noise v(outp,outn) vsig dec 50 100 10k

* ---------------------------------------------------------------- the noise analysis's operating point
setplot previous
setplot previous
.include "op_check.inc"
setplot next
setplot next

let vin_uvrms = 1e6*inoise_total
let vout_uvrms = 1e6*onoise_total
print vin_uvrms vout_uvrms
.endc
.end
