* ============================================================================
* wlr_ota.spice
* Bump-linearized well-input transconductor slice
* ============================================================================
* outp and outn are the nFET mirrors of the two arms, so outp rises with inp
* when both feed fixed loads. The tail and the loads come from outside, so
* every slice of the core has its own tail unit and load fingers.

.subckt wlr_ota inp inn outp outn tail vcn vss

* ---------------------------------------------------------------- source degeneration
xrp   tail sp   vss      sky130_fd_pr__res_high_po   w=0.35 l=80                                                  $ about 73 kOhm, I_arm R / U_T near 0.2
xrn   tail sn   vss      sky130_fd_pr__res_high_po   w=0.35 l=80                                                  $ matched to xrp

* ---------------------------------------------------------------- well inputs
* The well is the input, so each W sits in its own n-well. Regular
* threshold, because lvt's kappa of 0.84 put V_L near 1.05 V at ff_hot and
* the noise at 126 uVrms. The tail keeps 0.25 V at 1.62 V, -40 C.
xwp   gp   gp   sp   inp  sky130_fd_pr__pfet_01v8     l=2  w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58          $ wide: weak inversion, low 1/f
xwn   gn   gn   sn   inn  sky130_fd_pr__pfet_01v8     l=2  w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58          $ matched to xwp

* ---------------------------------------------------------------- gate degeneration and mirror inputs
* GM is 32/8, W/L 4: its gate sits about 70 mV lower than at 8/16, and W's
* source with it, so W's source-well junction is forward-biased by at most
* 70 mV at ss, 1.62 V, 85 C, where 8/16 gave 0.10 V (G1) to 0.14 V (G3) and
* the parasitic bipolar -47 dB of third harmonic. 256 um2, because 32/4 and
* 16/8 at 128 um2 raised the gain-error sigma at ss_cold to 0.19 and 0.17 dB.
xgp   gp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ GM, 256 um2 for the mirror ratio
xgn   gn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ GM

* ---------------------------------------------------------------- bump pair, w = 2
* Two stacks of single GM fingers with the gate order swapped. One stack
* is not symmetric in gp and gn, because its upper device has body effect,
* and it gave -45 dB of second harmonic in outp - outn.
xba1  tail gp   mida vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ GM finger
xba2  mida gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ GM finger
xbb1  tail gn   midb vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ GM finger, order swapped
xbb2  midb gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ GM finger, order swapped

* ---------------------------------------------------------------- output mirrors
xmp   yp   gp   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ equal to GM, sets the slice's g_m ratio
xmn   yn   gn   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58          $ equal to GM
xcp   outp vcn  yp   vss  sky130_fd_pr__nfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58           $ cascode, nine outputs share a node against one g_m
xcn   outn vcn  yn   vss  sky130_fd_pr__nfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58           $ cascode

.ends wlr_ota
