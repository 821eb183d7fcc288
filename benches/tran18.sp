* tran18: the channel at code 3 set through the test register, 50 mVpp at 1 kHz

.include "board.spice"
.param vpp   = 0.05
.param slope = 20n

* ---------------------------------------------------------------- input tone from 2.5 ms
vinp   sigp   vcmsrc dc 0 sin(0 {vpp/4} 1k 2.5m 0 0)
vinn   sign   vcmsrc dc 0 sin(0 {-vpp/4} 1k 2.5m 0 0)
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- gain pins at code 0
vgain0 gain0  0      0
vgain1 gain1  0      0

* ---------------------------------------------------------------- register frames
* Frame 1 at 5 us writes 0xF0 (fast, override to code 3). Frame 2 at 2 ms
* writes 0x70 and ends the fast settle. Data changes on falling sclk.
vrst   rstsrc 0      pwl(0 0 2u 0 {2u+slope} {vdd})
vclk1  clkmid 0      pulse(0 {vdd} 5.5u {slope} {slope} 0.48u 1u 8)
vclk2  sclksrc clkmid pulse(0 {vdd} 2005.5u {slope} {slope} 0.48u 1u 8)
vcsn   csnsrc 0      pwl(0 {vdd} 5u {vdd} {5u+slope} 0 14u 0 {14u+slope} {vdd}
+                        2005u {vdd} {2005u+slope} 0 2014u 0 {2014u+slope} {vdd})
vsdi   sdisrc 0      pwl(0 0 5u 0 {5u+slope} {vdd} 9u {vdd} {9u+slope} 0
+                        2006u 0 {2006u+slope} {vdd} 2009u {vdd} {2009u+slope} 0)
rrst   rstsrc  rst_n 100
rsclk  sclksrc sclk  100
rcsn   csnsrc  csn   100
rsdi   sdisrc  sdi   100
.include "../build/pace/tran18.spice"

* The kit's cell netlists have no junction areas, so their flops switch
* less charge than ngspice's default chgtol and the step control would stride
* over them.
.option chgtol=1e-16
.tran 1u 8m 0 2u
.control
run
meas tran en4_late find v(xdut.en4) at=7m
meas tran fast_late find v(xdut.fast) at=7m
wrdata tran.dat v(out) v(inp)-v(inn)
.endc
.end
