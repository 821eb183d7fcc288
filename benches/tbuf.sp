* tbuf: gain at atb against gain at outp, buffer enabled through the kit-cell register
* ============================================================================
* tbuf.sp
* Test bus gain against outp
* ============================================================================

.include "board.spice"
.param vpp = 0.4

* ---------------------------------------------------------------- input tone from 0.5 ms, code 0
vinp   sigp   vcmsrc dc 0 sin(0 {vpp/4} 1k 0.5m 0 0)
vinn   sign   vcmsrc dc 0 sin(0 {-vpp/4} 1k 0.5m 0 0)
rinp   sigp   inp    1k
rinn   sign   inn    1k
vgain0 gain0  0      0
vgain1 gain1  0      0

* ---------------------------------------------------------------- register frame, benches/frames.toml
.include "../build/frames/tbuf.spice"

* The kit's cell netlists have no junction areas, so their flops switch
* less charge than ngspice's default chgtol and the step control would stride
* over them. 1e-15 resolves these 1 MHz frames at every corner with a
* quarter fewer time points than 1e-16 (doc/notes/logic_ngspice_step.md).
* KLU solves the frames about a seventh faster than the default solver.
.option chgtol=1e-15 klu
.tran 1u 4m 0 2u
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
meas tran out_pp pp v(outp) from=2m to=4m
meas tran atb_pp pp v(atb) from=2m to=4m
meas tran buf_on find v(xdut.buf_en) at=1m
let gain_delta_db = 20*log10(atb_pp/out_pp)
print gain_delta_db
.endc
.end
