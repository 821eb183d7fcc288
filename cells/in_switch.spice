* ============================================================================
* in_switch.spice
* Input pins or vcm onto the G1 wells
* ============================================================================

.subckt in_switch inp inn vcm short g1p g1n vdd vss

* ---------------------------------------------------------------- control
xip  shortb short vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
xin  shortb short vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter

* ---------------------------------------------------------------- pin switches
* Near vdd - 0.6 V the nFET has little drive, so the pFET carries the signal.
* Both are small: G1's wells are a pure capacitance of about 1 pF.
xpnp g1p shortb inp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on when short is low
xppp g1p short  inp vdd sky130_fd_pr__pfet_01v8     l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the signal near vcm
xpnn g1n shortb inn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on when short is low
xppn g1n short  inn vdd sky130_fd_pr__pfet_01v8     l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the signal near vcm

* ---------------------------------------------------------------- short switches
xsnp g1p short  vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on when short is high
xspp g1p shortb vcm vdd sky130_fd_pr__pfet_01v8     l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to the pin switch
xsnn g1n short  vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on when short is high
xspn g1n shortb vcm vdd sky130_fd_pr__pfet_01v8     l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to the pin switch

.ends in_switch
