* powerup: settling of the channel after vdd rises from 0 V in 10 us, code 3
* ============================================================================
* powerup.sp
* Settling after the supply ramps up
* ============================================================================

.include "board.spice"
.param rampup = 1

* ---------------------------------------------------------------- input at rest
rinp   vcmsrc inp    1k
rinn   vcmsrc inn    1k

* ---------------------------------------------------------------- logic pins, code 3, register held in reset
rgain0 vdd    gain0  100
rgain1 vdd    gain1  100
rcsn   vdd    csn    100
vrst   rst_n  0      0
vsclk  sclk   0      0
vsdi   sdi    0      0

.tran 10u 60m 0 20u
.control
run
let diff = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2-v(vcm)
let last = length(diff)-1
let offset_diff_mv = 1000*diff[last]
let offset_cm_mv = 1000*cm[last]
print offset_diff_mv offset_cm_mv
wrdata powerup.dat (v(xdut.amp)+v(xdut.amp_n))/2-v(vcm) v(xdut.srv) v(outp)-v(outn)
.endc
.end
