* ============================================================================
* wlr_ota.spice
* Bump-linearized well-input transconductor slice
* ============================================================================
* The tail current comes from outside through the tail port, so that every
* slice of gm_core has its own unit and never shares a tail node.

.subckt wlr_ota inp inn out tail vcn vcp vdd vss

* ---------------------------------------------------------------- input arms
* S and W are wide and short so that the stack stays in weak inversion and
* leaves the tail unit 0.25 V at 1.62 V, -40 C. S sits in a well at its own
* source to drop the body effect.
xsp   sp   sp   tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ source degeneration, IC ~0.01
xsn   sn   sn   tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to xsp
xwp   gp   gp   sp   inp  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ well input, own n-well; matters least for offset
xwn   gn   gn   sn   inn  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ well input, own n-well

* ---------------------------------------------------------------- gate degeneration diodes
xgp   gp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ GM, 128 um2 to match xmp
xgn   gn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ GM, matches xmn

* ---------------------------------------------------------------- bump pair, w = 2
xbp   tail gp   mid  vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=64 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16  $ two GM fingers
xbn   mid  gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=64 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16  $ two GM fingers

* ---------------------------------------------------------------- output mirrors
xmp   yp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ equal to GM
xmn   yn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ equal to GM
xpd   xd   dp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=16  w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 256 um2, the mirror dominates offset and gain error
xpo   xo   dp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=16  w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matched to xpd

* ---------------------------------------------------------------- output cascodes
xcnp  out  vcn  yp   vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long, nine outputs share amp against one g_m
xcnn  dp   vcn  yn   vss  sky130_fd_pr__nfet_01v8_lvt l=4   w=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ equal drain voltage for xmn
xcpd  dp   vcp  xd   vdd  sky130_fd_pr__pfet_01v8_lvt l=4   w=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ wide-swing mirror, gate at dp
xcpo  out  vcp  xo   vdd  sky130_fd_pr__pfet_01v8_lvt l=4   w=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ equal drain voltage for xpo

.ends wlr_ota
