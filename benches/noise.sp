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

.control
noise v(outp,outn) vsig dec 50 100 10k
setplot noise2
let vin_uvrms = 1e6*inoise_total
let vout_uvrms = 1e6*onoise_total
print vin_uvrms vout_uvrms
.endc
.end
