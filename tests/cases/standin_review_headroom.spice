* ============================================================================
* standin_review_headroom.spice
* Ideal channel with known tail drops and finger currents
* ============================================================================

* Every tail drop is a 1 kHz sine about its level, less early_dip from 1.7
* to 1.8 ms and late_dip from 4.7 to 4.8 ms, both at the sine's trough.
* Each finger carries level (1 + swing/2 sin), so its swing is swing of the
* mean. Outputs carry the input times 2^code read from the gain pins.

.model standin_pmos pmos level=1 vto=-0.5 kp=100u lambda=0

.subckt standin_finger vdd vss level=70n swing=0
bgate  gate   vdd  v = -(0.5 + sqrt({level}*(1 + 0.5*{swing}*sin(2*pi*1k*time))/50u))
msky130_fd_pr__pfet_01v8 vss gate vdd vdd standin_pmos w=1u l=1u
.ends standin_finger

.subckt standin_drop tail vdd vss level=0.3 depth=0.02
btail  tail   vss  v = v(vdd) - {level} - {depth}*sin(2*pi*1k*time)
+                      + early_dip*u(time-1.7m)*u(1.8m-time) + late_dip*u(time-4.7m)*u(4.8m-time)
.ends standin_drop

.subckt standin_array vdd vss
xu1a   vdd vss standin_finger level=70n swing=0.004
xu9a   vdd vss standin_finger level=71n swing=0.006
xl1p   vdd vss standin_finger level=23n swing=0.008
xl9p   vdd vss standin_finger level=24n swing=0.012
.ends standin_array

.subckt standin_core vdd vss
xarr   vdd vss standin_array
xt1    t1 vdd vss standin_drop level=0.30 depth=0.02
xt9    t9 vdd vss standin_drop level=0.32 depth=0.03
.ends standin_core

.subckt standin_cm vdd vss
xtail  tail vdd vss standin_drop level=0.60 depth=0.04
.ends standin_cm

.subckt standin_stage vdd vss
xcore  vdd vss standin_core
xcm    vdd vss standin_cm
.ends standin_stage

.subckt standin_bias vdd vss
xt3pa  vdd vss standin_finger level=210n swing=0.016
.ends standin_bias

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- tails and fingers
xstage vdd vss standin_stage
xbias  vdd vss standin_bias
x3p    itail3p vdd vss standin_drop level=0.40 depth=0.05
x5     itail5  vdd vss standin_drop level=0.50 depth=0.01

* ---------------------------------------------------------------- outputs, gain 2^code
boutp  outp   vss  v = v(vcm) + 0.5*v(inp,inn)*(1 + v(gain0)/v(vdd))*(1 + 3*v(gain1)/v(vdd))
boutn  outn   vss  v = v(vcm) - 0.5*v(inp,inn)*(1 + v(gain0)/v(vdd))*(1 + 3*v(gain1)/v(vdd))

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
