* ============================================================================
* wlr_servo.spice
* Nanoamp copy of the transconductor slice for the DC servo
* ============================================================================
* Same circuit as wlr_ota, scaled to a 1 nA tail. The wide devices of the
* main slice leak several nA at 85 C and would starve this tail, so every
* device here is narrow and long. The pFET mirror is regular threshold,
* because an lvt mirror at 0.3 nA and 85 C runs at V_SG near 60 mV, out of
* saturation, and gave the servo a 60 mV offset.

.subckt wlr_servo inp inn out tail vcn vcp vdd vss

* ---------------------------------------------------------------- input arms
xsp   sp   sp   tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ source degeneration, weak inversion at 0.3 nA
xsn   sn   sn   tail tail sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ matched to xsp
xwp   gp   gp   sp   inp  sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ well input, own n-well
xwn   gn   gn   sn   inn  sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ well input, own n-well

* ---------------------------------------------------------------- gate degeneration diodes
xgp   gp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ GM, long: pA leakage at 85 C, 60 um2 for offset
xgn   gn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ GM

* ---------------------------------------------------------------- bump pair, w = 2
* Separate fingers: the kit's lvt model fails its parameter check for a
* two-finger device of 3/20 fingers.
xbp1  tail gp   mid  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ one GM finger of two
xbp2  tail gp   mid  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ second finger
xbn1  mid  gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ one GM finger of two
xbn2  mid  gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ second finger

* ---------------------------------------------------------------- output mirrors
xmp   yp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ equal to GM
xmn   yn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ equal to GM
xpd   xd   dp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58               $ 120 um2, the mirror dominates the servo offset
xpo   xo   dp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58               $ matched to xpd

* ---------------------------------------------------------------- output cascodes
xcnp  out  vcn  yp   vss  sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ high output resistance on srv
xcnn  dp   vcn  yn   vss  sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ equal drain voltage for xmn
xcpd  dp   vcp  xd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ wide-swing mirror, gate at dp
xcpo  out  vcp  xo   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42            $ equal drain voltage for xpo

.ends wlr_servo
