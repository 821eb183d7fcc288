* tester: production test through the test bus, register event-driven
* ============================================================================
* tester.sp
* Test-mode transient of one tester sample
* ============================================================================
* python3 -m tester.bench runs this body behind the sign-off header, the
* run-time board with the event-driven register, its frames and its own tone
* and marker sources (tonegate, edgegate, mark, .param tester_stop). The register is
* its Verilog in d_cosim, which Icarus runs once a session, so this deck
* holds the transient alone and the direct figures come from a run of their
* own (tester_direct.sp).

* ---------------------------------------------------------------- input, tester tone
* v(tonegate) and v(edgegate) are each pin's peak amplitude of the 1 kHz and
* the 10 kHz tone, zero outside their readings.
btonep tonep  vcmsrc v = v(tonegate) * sin(6283.185307179586 * time) + v(edgegate) * sin(62831.85307179586 * time)
btonen tonen  vcmsrc v = -v(tonegate) * sin(6283.185307179586 * time) - v(edgegate) * sin(62831.85307179586 * time)
rinp   tonep  inp    1k
rinn   tonen  inn    1k

* ---------------------------------------------------------------- gain pins at code 0
* The tester sets each code by the register's override.
vgain0 g0src  0      0
vgain1 g1src  0      0
rgain0 g0src  gain0  100
rgain1 g1src  gain1  100

.option klu
.tran 10u {tester_stop} 0 1m

* ngspice lowers trtol to 1 wherever an XSPICE device is present. xtrtol
* gives back the default of 7 that the channel's other benches run at.
.control
set num_threads=1
set xtrtol=7
save v(atb) v(outp) v(outn) v(vcm) v(vcmsrc) v(xdut.fast) v(xdut.short) v(xdut.sel_outp) v(xdut.sel_outn) v(xdut.sel_vcm) v(xdut.en1) v(xdut.en2) v(xdut.en4) v(xdut.vbp) v(xdut.amp) v(xdut.amp_n) i(vsup)
run
wrdata tester.dat v(atb) v(outp) v(outn) v(vcmsrc) v(xdut.fast) v(xdut.short) v(xdut.sel_outp) v(xdut.sel_outn) v(xdut.sel_vcm) v(xdut.en1) v(xdut.en2) v(xdut.en4)

* ---------------------------------------------------------------- operating point at the start
let start_vbp_v = v(xdut.vbp)[0]
let start_cm_v = (v(xdut.amp)[0]+v(xdut.amp_n)[0])/2 - v(vcm)[0]
let start_idd_ua = -1e6*i(vsup)[0]
print start_vbp_v start_cm_v start_idd_ua
.endc
.end
