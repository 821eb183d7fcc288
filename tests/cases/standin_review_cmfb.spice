* ============================================================================
* standin_review_cmfb.spice
* Ideal gain stage with a known two-pole common-mode loop
* ============================================================================

* Parameters from the test wrapper: cm_ax (V/V from the sense common mode to
* cmi), cm_rx (ohm, with 1 F at cmi its pole), cm_gt (S, the trim a node), cm_r and
* cm_c (each node to vcm + cm_off), cm_sign (+1 negative feedback, -1
* inverted) and cm_sink, cm_source and cm_source0 (A, the trim sink and the
* two parts of its fixed source). The loop
* gain is cm_ax cm_gt cm_r / ((1 + s cm_rx) (1 + s cm_r cm_c)).

.model standin_nmos nmos level=1 vto=0.5 kp=100u lambda=0

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nmos l={l*1e-6} w={w*1e-6}
.ends sky130_fd_pr__nfet_01v8_lvt

* ---------------------------------------------------------------- trim devices of known current
.subckt standin_trim vdd vss
bgn    gn     vss  v = 0.5 + sqrt({cm_sink}/50u)
xmp    vdd    gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=1 w=1
bgp    gp     vdd  v = -(0.5 + sqrt({cm_source}/50u))
xsp3   vss    gp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=1 w=1
bgp0   gp0    vdd  v = -(0.5 + sqrt({cm_source0}/50u))
xsp0   vss    gp0  vdd  vdd  sky130_fd_pr__pfet_01v8     l=1 w=1
.ends standin_trim

.subckt gain_stage g1p g1n amp amp_n sense_p sense_n outp outn srv vcm vbp vcp vcn en1 en2 en4
+                  itail3p itail3n itail5 vdd vss
xcm    vdd    vss  standin_trim

* ---------------------------------------------------------------- sense, the pole at cmi, trim
bsense cmx    vss  v = {cm_sign*cm_ax}*((v(sense_p)+v(sense_n))/2 - v(vcm))
rcmi   cmx    cmi  {cm_rx}
ccmi   cmi    vss  1
gtp    amp    vss  cmi  vss  {cm_gt}
gtn    amp_n  vss  cmi  vss  {cm_gt}
bref   ref    vss  v = v(vcm) + {cm_off}
rap    amp    ref  {cm_r}
cap    amp    vss  {cm_c}
ran    amp_n  ref  {cm_r}
can    amp_n  vss  {cm_c}

* ---------------------------------------------------------------- pins the bench leaves to the stage
routp  outp   vcm  1meg
routn  outn   vcm  1meg
rsrv   srv    vss  1g
rg1p   g1p    vss  1g
rg1n   g1n    vss  1g
rt3p   itail3p vss 1g
rt3n   itail3n vss 1g
rt5    itail5 vss  1g
.ends gain_stage
