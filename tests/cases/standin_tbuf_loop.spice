* ============================================================================
* standin_tbuf_loop.spice
* Ideal two-pole amplifier in unity feedback
* ============================================================================

* Parameters from the test wrapper: loop_gain, loop_pole1, loop_pole2 (Hz),
* loop_sign, loop_tilt and loop_bus_tilt. A loop_sign of -1 swaps the inputs
* of the amplifier. The second pole moves with the bench's case, by the factor
* 1 + loop_tilt (outp - (vdd - 0.6 V))/0.1 V + loop_bus_tilt (sel_outn + 2 sel_vcm)/vdd,
* so that a test can place the worst case of the sweep.

.subckt tbuf outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd vss

* ---------------------------------------------------------------- source mux

* A pin passes only while its select is high and the complement low.
bmux   x      vss    v = (v(outp)*v(sel_outp)*v(vdd,sel_outp_n)
+                       + v(outn)*v(sel_outn)*v(vdd,sel_outn_n)
+                       + v(vcm)*v(sel_vcm)*v(vdd,sel_vcm_n))/(v(vdd)*v(vdd))

* ---------------------------------------------------------------- A0/((1 + s/p1)(1 + s/p2))

eopen  open   vss    x atb {loop_sign*loop_gain}
rpole1 open   pole1  {1/(6.283185307179586*loop_pole1)}
cpole1 pole1  vss    1
ebuf1  stage1 vss    pole1 vss 1
bscale scale  vss    v = 1 + {loop_tilt}*(v(outp) - ({vdd} - 0.6))/0.1 + {loop_bus_tilt}*(v(sel_outn) + 2*v(sel_vcm))/v(vdd)
bpole2 stage1 pole2  i = 6.283185307179586*{loop_pole2}*v(scale)*v(stage1,pole2)
cpole2 pole2  vss    1

* ---------------------------------------------------------------- output, on with buf_en high and buf_en_n low

bout   atb    vss    v = v(pole2)*v(buf_en)*v(vdd,buf_en_n)/(v(vdd)*v(vdd))

* ---------------------------------------------------------------- bias pin

ribuf  ibuf   vss    1meg

.ends tbuf
