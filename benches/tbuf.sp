* tbuf: gain at atb against gain at out, buffer enabled through the register

.include "board.spice"
.param vpp   = 0.4
.param slope = 20n

* ---------------------------------------------------------------- input tone from 0.5 ms, code 0
vinp   sigp   vcmsrc dc 0 sin(0 {vpp/4} 1k 0.5m 0 0)
vinn   sign   vcmsrc dc 0 sin(0 {-vpp/4} 1k 0.5m 0 0)
rinp   sigp   inp    1k
rinn   sign   inn    1k
vgain0 gain0  0      0
vgain1 gain1  0      0

* ---------------------------------------------------------------- register frame
* One frame at 5 us writes 0x04: bus_sel = 1 puts out on atb.
vrst   rstsrc 0      pwl(0 0 2u 0 {2u+slope} {vdd})
vsclk  sclksrc 0     pulse(0 {vdd} 5.5u {slope} {slope} 0.48u 1u 8)
vcsn   csnsrc 0      pwl(0 {vdd} 5u {vdd} {5u+slope} 0 14u 0 {14u+slope} {vdd})
vsdi   sdisrc 0      pwl(0 0 10u 0 {10u+slope} {vdd} 11u {vdd} {11u+slope} 0)
rrst   rstsrc  rst_n 100
rsclk  sclksrc sclk  100
rcsn   csnsrc  csn   100
rsdi   sdisrc  sdi   100
.include "../build/pace/tbuf.spice"

* The kit's cell netlists have no junction areas, so their flops switch
* less charge than ngspice's default chgtol and the step control would stride
* over them.
.option chgtol=1e-16
.tran 1u 4m 0 2u
.control
run
meas tran out_pp pp v(out) from=2m to=4m
meas tran atb_pp pp v(atb) from=2m to=4m
meas tran buf_on find v(xdut.buf_en) at=1m
let gain_delta_db = 20*log10(atb_pp/out_pp)
print gain_delta_db
.endc
.end
