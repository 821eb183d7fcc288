* ============================================================================
* follower.spice
* Follower-integrator G3, one slice with a pFET mirror
* ============================================================================
* The slice's outn mirror is folded through a cascoded pFET mirror onto out,
* so out carries the difference of the two arm currents.

.include "wlr_ota.spice"

.subckt follower in out tail vcn vcp vdd vss

* ---------------------------------------------------------------- slice, wells on in and out
xs    in   out  out  fold tail vcn vss wlr_ota

* ---------------------------------------------------------------- pFET mirror
xpd   xd   fold vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ a gain_array finger, long for offset
xpo   xo   fold vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ matched to xpd
xcd   fold vcp  xd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58       $ wide-swing mirror, gate at fold
xco   out  vcp  xo   vdd  sky130_fd_pr__pfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58       $ equal drain voltage for xpo

.ends follower
