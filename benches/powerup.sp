* powerup: settling of the channel over 150 ms after vdd rises from 0 V in 10 us, code 3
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

.tran 10u 150m 0 20u
.control
* ---------------------------------------------------------------- settled state
* The operating point takes the sources' DC values, so it is the settled
* channel at full supply, while the transient starts from 0 V.
op
let srv_op = v(xdut.srv)
let amp_cm_op = (v(xdut.amp)+v(xdut.amp_n))/2-v(vcm)
set srv_settled = $&srv_op
set amp_cm_settled = $&amp_cm_op
echo "srv_op_v = $srv_settled"

* ---------------------------------------------------------------- power-up
run
let diff = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2-v(vcm)
let amp_cm = (v(xdut.amp)+v(xdut.amp_n))/2-v(vcm)
let amp_cm_error = amp_cm-($amp_cm_settled)
let srv_error = v(xdut.srv)-($srv_settled)
let last = length(diff)-1
let offset_diff_mv = 1000*diff[last]
let offset_cm_mv = 1000*cm[last]
let offset_amp_cm_mv = 1000*amp_cm[last]
print offset_diff_mv offset_cm_mv offset_amp_cm_mv
wrdata powerup.dat amp_cm_error srv_error diff
.endc
.end
