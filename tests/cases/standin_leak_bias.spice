* ============================================================================
* standin_leak_bias.spice
* Bias cell on level 1 devices with set line leaks
* ============================================================================

* The devices that the switch leakage bench reads carry their kit names.
* Parameters from the test wrapper: standin_vto, the pFETs' threshold, and
* the currents into each line in A, bias_vbp_off and bias_vbp_on with
* buf_en low and high, bias_vcp, d4p_off and d4p_on with fast low and high,
* and the current of each pFET half of vb3's group switches, vb3_diode on
* the diode groups and vb3_trim on the trim groups, in every state.

.model standin_pmos pmos level=1 vto={standin_vto} kp=100u lambda=0
.model standin_nmos nmos level=1 vto=0.5 kp=200u lambda=0

.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b standin_pmos l={l*1e-6} w={w*1e-6}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b standin_pmos l={l*1e-6} w={w*1e-6}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nmos l={l*1e-6} w={w*1e-6}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt bias ibias fast buf_en lp1 lp2 lp3 trim0 trim1 trim2 vbp vcn vcp itail3p itail3n itail4 itail5 iload5p iload5n ibuf vdd vss

* ---------------------------------------------------------------- reference
xref   vbp    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=9
rpin   ibias  vbp    10k
bvbp   vdd    vbp    i = {bias_vbp_off} + ({bias_vbp_on} - {bias_vbp_off}) * v(buf_en,vss)/v(vdd,vss)

* ---------------------------------------------------------------- cascode biases, 125 nA sink
vcnb   vcn    vss    0.8
vnmid  nmid   vss    0.6
xcpk   vcp    nmid   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1
xcpd   vcp    vcp    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=8  w=0.5
bvcp   vdd    vcp    i = {bias_vcp}

* ---------------------------------------------------------------- G4 divider, four 125 nA sinks
vd4n   d4n    vss    0.6
xdn1a  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1
xdn1b  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1
xdn1c  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1
xdn1d  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1
xdp10  d4p    d4p    vdd  vdd  sky130_fd_pr__pfet_01v8     l=8  w=10
bd4p   vdd    d4p    i = {d4p_off} + ({d4p_on} - {d4p_off}) * v(fast,vss)/v(vdd,vss)

* ---------------------------------------------------------------- vb3 group switches at set currents
bsd    gsd    vss    v = v(vdd) + {standin_vto} - sqrt({vb3_diode}/50u)
bsk    gsk    vss    v = v(vdd) + {standin_vto} - sqrt({vb3_trim}/50u)
xsd1p  vss    gsd    vdd  vdd  sky130_fd_pr__pfet_01v8     l=1  w=1
xsd1n  vss    vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=1  w=1
xsd2p  vss    gsd    vdd  vdd  sky130_fd_pr__pfet_01v8     l=1  w=1
xsd2n  vss    vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=1  w=1
xsd3p  vss    gsd    vdd  vdd  sky130_fd_pr__pfet_01v8     l=1  w=1
xsd3n  vss    vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=1  w=1
xsk4p  vss    gsk    vdd  vdd  sky130_fd_pr__pfet_01v8     l=1  w=1
xsk4n  vss    vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=1  w=1
xsk2p  vss    gsk    vdd  vdd  sky130_fd_pr__pfet_01v8     l=1  w=1
xsk2n  vss    vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=1  w=1
xsk1p  vss    gsk    vdd  vdd  sky130_fd_pr__pfet_01v8     l=1  w=1
xsk1n  vss    vss    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=1  w=1

.ends bias
