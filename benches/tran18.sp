* tran18: the channel at code 3 set through the kit-cell register, 50 mVpp at 1 kHz
* ============================================================================
* tran18.sp
* Whole channel at code 3 through the register
* ============================================================================

.include "board.spice"
.param vpp = 0.05

* ---------------------------------------------------------------- input tone from 2.5 ms
vinp   sigp   vcmsrc dc 0 sin(0 {vpp/4} 1k 2.5m 0 0)
vinn   sign   vcmsrc dc 0 sin(0 {-vpp/4} 1k 2.5m 0 0)
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- gain pins at code 0
vgain0 gain0  0      0
vgain1 gain1  0      0

* ---------------------------------------------------------------- register frames, benches/frames.toml
.include "../build/frames/tran18.spice"

* The kit's cell netlists have no junction areas, so their flops switch
* less charge than ngspice's default chgtol and the step control would stride
* over them. 1e-15 resolves these 1 MHz frames at every corner with a
* quarter fewer time points than 1e-16 (doc/notes/logic_ngspice_step.md).
* KLU solves the frames about a seventh faster than the default solver.
.option chgtol=1e-15 klu
.tran 1u 8m 0 2u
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
meas tran en4_late find v(xdut.en4) at=7m
meas tran fast_late find v(xdut.fast) at=7m
wrdata tran.dat v(outp)-v(outn) v(inp)-v(inn) (v(xdut.amp)+v(xdut.amp_n))/2
.endc
.end
