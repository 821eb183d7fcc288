* ============================================================================
* wlr_servo.spice
* Nanoamp copy of the transconductor slice for the DC servo
* ============================================================================
* The paper's slice with diode source degeneration and a pFET mirror onto
* one output, at a 4 nA tail, where a degeneration resistor would need
* several megohms. Devices are long and only as wide as the servo's offset
* needs, because the main slice's wide devices leak several nA at 85 C. The
* pFET mirror is regular threshold, because an lvt mirror at nanoamps and
* 85 C runs out of saturation.

.subckt wlr_servo inp inn out tail vcn vcp vdd vss

* ---------------------------------------------------------------- input arms
xsp   sp   sp   tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ source degeneration, weak inversion at 1.3 nA
xsn   sn   sn   tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ matched to xsp
xwp   gp   gp   sp   inp  sky130_fd_pr__pfet_01v8_lvt l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ well input, own n-well
xwn   gn   gn   sn   inn  sky130_fd_pr__pfet_01v8_lvt l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ well input, own n-well

* ---------------------------------------------------------------- gate degeneration diodes
xgp   gp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58                $ GM, long: pA leakage at 85 C, 240 um2 for offset
xgn   gn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58                $ GM

* ---------------------------------------------------------------- bump pair, w = 2
* Two stacks with the gate order swapped, as in wlr_ota, so the servo does
* not rectify the output swing into an offset.
xba1  tail gp   mida vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ GM finger
xba2  mida gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ GM finger
xbb1  tail gn   midb vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ GM finger, order swapped
xbb2  midb gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ GM finger, order swapped

* ---------------------------------------------------------------- output mirrors
xmp   yp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58                $ equal to GM
xmn   yn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58                $ equal to GM
xpd   xd   dp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58            $ 480 um2, the mirror dominates the servo offset
xpo   xo   dp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58            $ matched to xpd

* ---------------------------------------------------------------- output cascodes
xcnp  out  vcn  yp   vss  sky130_fd_pr__nfet_01v8_lvt l=2 w=1.68 nf=1 ad=0.49 as=0.49 pd=4.02 ps=4.02            $ high output resistance on srv
xcnn  dp   vcn  yn   vss  sky130_fd_pr__nfet_01v8_lvt l=2 w=1.68 nf=1 ad=0.49 as=0.49 pd=4.02 ps=4.02            $ equal drain voltage for xmn
xcpd  dp   vcp  xd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=1.68 nf=1 ad=0.49 as=0.49 pd=4.02 ps=4.02            $ wide-swing mirror, gate at dp
xcpo  out  vcp  xo   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=1.68 nf=1 ad=0.49 as=0.49 pd=4.02 ps=4.02            $ equal drain voltage for xpo

.ends wlr_servo
