* codestep: output after the gain pins step from code 0 to code 3, kit-cell register, input at rest
* ============================================================================
* codestep.sp
* Output tail after a gain code step
* ============================================================================

.include "board.spice"
.param tstep      = 500u
.param fastsettle = 1

* ---------------------------------------------------------------- input at rest
rinp   vcmsrc inp    1k
rinn   vcmsrc inn    1k

* ---------------------------------------------------------------- gain pins, code 0 to code 3 at tstep
vgain0 g0src  0      pwl(0 0 {tstep} 0 {tstep+20n} {vdd})
vgain1 g1src  0      pwl(0 0 {tstep} 0 {tstep+20n} {vdd})
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100

* ---------------------------------------------------------------- variant, read back in the log
vfast  fastv  0      {fastsettle}
rfast  fastv  0      1meg

* ---------------------------------------------------------------- register frames, benches/frames.toml
* With fastsettle = 1 a frame sets fast with the step and a second clears it
* 3 ms later. With fastsettle = 0 both frames carry all zeros.
.include "../build/frames/codestep.spice"

* The kit's cell netlists have no junction areas, so their flops switch
* less charge than ngspice's default chgtol and the step control would stride
* over them.
.option chgtol=1e-16
.tran 10u {150m - 120m*fastsettle} 0 20u
.control
set op_vbp = xdut.vbp
set op_amp = xdut.amp
set op_amp_n = xdut.amp_n
set op_vcm = vcm
set op_idd_min_ua = 1
set op_idd_max_ua = 12

* ---------------------------------------------------------------- settled state before the step
* The transient starts from this operating point at code 0. Its outp - outn
* is the servo's own offset, which the code step leaves unchanged, so the
* tail is measured against it.
op
.include "op_check.inc"
let diff_op = v(outp)-v(outn)
set diff_settled = $&diff_op
let diff_op_mv = 1000*diff_op
print diff_op_mv

* ---------------------------------------------------------------- code step
run
set op_first
.include "op_check.inc"
meas tran fastsettle find v(fastv) at=0
meas tran fast_max max v(xdut.fast)
let fast_now = v(xdut.fast)
let fast_end = fast_now[length(fast_now)-1]
print fast_end
wrdata step.dat v(outp)-v(outn)-($diff_settled)
.endc
.end
