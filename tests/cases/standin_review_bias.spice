* ============================================================================
* standin_review_bias.spice
* Ideal bias and kit device stand-ins for the slice bench
* ============================================================================

* vbp sets 70 nA in a 6/20 finger of the level 1 pFET below, vcn sits at
* vdd - 0.6 V, and the cell draws 5 uA from vdd, a live state for the
* operating-point check. The resistor stand-in makes thermal noise in all but
* standin_quiet of its value, so its noise reads sqrt(1 - standin_quiet)
* of sqrt(4kTR).

.model standin_pmos pmos level=1 vto=-0.5 kp=100u lambda=0 gamma=0.4 phi=0.64

.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b standin_pmos l={l*1e-6} w={w*1e-6}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
rquiet r0     mid  {standin_quiet*l/w*1k + 1m} noisy=0
rnoisy mid    r1   {(1 - standin_quiet)*l/w*1k}
.ends sky130_fd_pr__res_high_po

.subckt bias ibias fast buf_en lp1 lp2 lp3 trim0 trim1 trim2 vbp vcn vcp itail3p itail3n itail4 itail5 iload5p iload5n ibuf vdd vss
bvbp   vbp    vss  v = v(vdd) - 0.5 - sqrt(70n/15u)
bvcn   vcn    vss  v = v(vdd) - 0.6
bvcp   vcp    vss  v = v(vdd) - 0.6
ribias ibias  vss  1meg
idraw  vdd    vss  5u
.ends bias
