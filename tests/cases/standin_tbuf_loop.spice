* ---------------------------------------------------------------- standin_tbuf_loop.spice
* Ideal two-pole amplifier in unity feedback
* ----------------------------------------------------------------------------

* Parameters from the test wrapper: loop_gain, loop_pole1, loop_pole2 (Hz)
* and loop_sign. A loop_sign of -1 swaps the inputs of the amplifier.

.subckt tbuf out amp vcm sel0 sel1 en ibuf atb vdd vss

* ---------------------------------------------------------------- source mux, out selected
rmux   out    x      1

* ---------------------------------------------------------------- A0/((1 + s/p1)(1 + s/p2))
eopen  open   vss    x atb {loop_sign*loop_gain}
rpole1 open   pole1  {1/(6.283185307179586*loop_pole1)}
cpole1 pole1  vss    1
ebuf1  stage1 vss    pole1 vss 1
rpole2 stage1 pole2  {1/(6.283185307179586*loop_pole2)}
cpole2 pole2  vss    1
eout   atb    vss    pole2 vss 1

* ---------------------------------------------------------------- bias pin
ribuf  ibuf   vss    1meg

.ends tbuf
