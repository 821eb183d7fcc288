* ============================================================================
* bias.spice
* Reference, cascode biases and the tails outside the core
* ============================================================================
* Every current is a count of the gain_array finger (pfet_01v8 6/20) on vbp.
* ibias sets vbp on a diode of one and a half fingers, so a finger carries
* two thirds of ibias and a tail unit of three fingers twice ibias.

.subckt bias ibias fast buf_en lp1 lp2 lp3 trim0 trim1 trim2 vbp vcn vcp itail3p itail3n itail4 itail5 iload5p iload5n ibuf vdd vss

* ---------------------------------------------------------------- reference
xref   vbp    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=9   nf=1  ad=2.61 as=2.61 pd=18.58 ps=18.58   $ one and a half fingers
xrpin  ibias  vbp    vss       sky130_fd_pr__res_high_po   w=1  l=30                                          $ pin resistor, about 10 kOhm

* ---------------------------------------------------------------- nFET cascode bias
* A third of a finger through replicas a third as wide, so vcn sits where
* the slices' mirrors and cascodes need it at a third of the current.
xcsa   vcn    vbp    csb  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ three fingers in series,
xcsb   csb    vbp    csc  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ a third of a finger
xcsc   csc    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ by count
xcnt   vcn    vcn    nmid vss  sky130_fd_pr__nfet_01v8_lvt l=2  w=0.67 nf=1 ad=0.19 as=0.19 pd=1.92  ps=1.92    $ a third of the slice cascode
xcnb   nmid   nmid   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92   $ a third of GM, sets the mirror drain

* ---------------------------------------------------------------- pFET cascode bias
xcpk   vcp    nmid   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=32  nf=1  ad=9.28 as=9.28 pd=64.58 ps=64.58   $ one finger's current
xcpd   vcp    vcp    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=8  w=0.5 nf=1  ad=0.15 as=0.15 pd=1.58  ps=1.58    $ narrow, leaves the load fingers 0.2 V

* ---------------------------------------------------------------- lowpass setting and trim
* G3's tails sit on their own line vb3. Trim units of the nFET bias sink
* K = 4 to 11 units into D diode fingers on vb3, and each tail is five
* fingers, so a tail carries 5 K / D units, a unit a ninth of a finger.
* The setting picks D (1, 2.8, 5.8 or 12.8), the trim picks K (8 at
* reset, 12.5 % a unit). D of 12.8 rather than 12 centres the 1.25 kHz
* edge, which follows G3 alone, between ss_cold and ff_hot.

* trim units, 4 fixed and groups of 4, 2 and 1; each unit is three copies
* of xcnb in series, a third of its current by count, and never sees the
* narrow-width shift that a narrower unit met (0.287 of xcnb at ss_cold
* against 0.375 by width)
xkfa1  vb3     nmid   kfat   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92   $ fixed unit
xkfa2  kfat    nmid   kfam   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfa3  kfam    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfb1  vb3     nmid   kfbt   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfb2  kfbt    nmid   kfbm   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfb3  kfbm    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfc1  vb3     nmid   kfct   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfc2  kfct    nmid   kfcm   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfc3  kfcm    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfd1  vb3     nmid   kfdt   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfd2  kfdt    nmid   kfdm   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xkfd3  kfdm    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4a1  kd4     nmid   k4at   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92   $ group of 4
xk4a2  k4at    nmid   k4am   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4a3  k4am    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4b1  kd4     nmid   k4bt   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4b2  k4bt    nmid   k4bm   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4b3  k4bm    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4c1  kd4     nmid   k4ct   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4c2  k4ct    nmid   k4cm   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4c3  k4cm    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4d1  kd4     nmid   k4dt   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4d2  k4dt    nmid   k4dm   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk4d3  k4dm    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk2a1  kd2     nmid   k2at   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92   $ group of 2
xk2a2  k2at    nmid   k2am   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk2a3  k2am    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk2b1  kd2     nmid   k2bt   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk2b2  k2bt    nmid   k2bm   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk2b3  k2bm    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk1a1  kd1     nmid   k1at   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92   $ group of 1
xk1a2  k1at    nmid   k1am   vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92
xk1a3  k1am    nmid   vss    vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10.67 nf=1 ad=3.09 as=3.09 pd=21.92 ps=21.92

* diode fingers on vb3, 1 fixed and groups of 1.8, 3 and 7
xd0    vb3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ the 10 kHz setting's one finger
xd1a   dd1     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=5.4 nf=1  ad=1.57 as=1.57 pd=11.38 ps=11.38   $ group of 2 at 0.9 width, D of 2.8 centres
xd1b   dd1     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=5.4 nf=1  ad=1.57 as=1.57 pd=11.38 ps=11.38   $ the 5 kHz edge, where the gain-stage pole still pulls
xd2a   dd2     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ group of 3
xd2b   dd2     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2c   dd2     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3a   dd3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ group of 7
xd3b   dd3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3c   dd3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3d   dd3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3e   dd3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3f   dd3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3g   dd3     vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58

* Every group switch is a transmission gate: at ss_cold vb3 sits near 0.7 V,
* where a lone pFET does not conduct. They carry no signal and are long
* against leakage.
xsd1p  dd1     lp1b   vb3  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ diode group 1, on at lp1
xsd1n  dd1     lp1    vb3  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd2p  dd2     lp2b   vb3  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ diode group 2, on at lp2
xsd2n  dd2     lp2    vb3  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd3p  dd3     lp3b   vb3  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ diode group 3, on at lp3
xsd3n  dd3     lp3    vb3  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk4p  kd4     trim2  vb3  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ on at trim2 low, the reset value
xsk4n  kd4     trim2b vb3  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk2p  kd2     trim1b vb3  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ on at trim1
xsk2n  kd2     trim1  vb3  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk1p  kd1     trim0b vb3  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ on at trim0
xsk1n  kd1     trim0  vb3  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch inverters
xil1p  lp1b    lp1    vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xil1n  lp1b    lp1    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xil2p  lp2b    lp2    vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xil2n  lp2b    lp2    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xil3p  lp3b    lp3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xil3n  lp3b    lp3    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit0p  trim0b trim0  vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit0n  trim0b trim0  vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit1p  trim1b trim1  vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit1n  trim1b trim1  vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit2p  trim2b trim2  vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit2n  trim2b trim2  vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- G3 tails, five fingers each
* Five fingers with C_F at about 2.5 pF centre the lowpass edge between
* ss_cold and ff_hot.
xt3pa  itail3p vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3pb  itail3p vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3pc  itail3p vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3pd  itail3p vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3pe  itail3p vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 0.35 uA in all at reset
xt3na  itail3n vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3nb  itail3n vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3nc  itail3n vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3nd  itail3n vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3ne  itail3n vb3    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 0.35 uA in all at reset

* ---------------------------------------------------------------- G5 tail and loads
xt5    itail5  vbp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ one finger
xl5pa  l5p     vbp   s5pa vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ three fingers in series,
xl5pb  s5pa    vbp   s5pb vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ a third of the G5 tail
xl5pc  s5pb    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ by count
xl5na  l5n     vbp   s5na vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ matched to xl5pa
xl5nb  s5na    vbp   s5nb vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ matched to xl5pb
xl5nc  s5nb    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=6   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ matched to xl5pc
xk5p   iload5p vcp   l5p  vdd  sky130_fd_pr__pfet_01v8_lvt l=2  w=2   nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58    $ cascode as in gain_array
xk5n   iload5n vcp   l5n  vdd  sky130_fd_pr__pfet_01v8_lvt l=2  w=2   nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58    $ cascode as in gain_array

* ---------------------------------------------------------------- G4 tail, ibias / 25 by count
* The models do not hold this divider ratio by count: G4 takes 5.7 nA at tt,
* 2.9 nA at ss_cold and 5.8 nA at ff_hot (doc/notes/model_bins.md).
xdsrc  d4n    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=9   nf=1  ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 1 x ibias
xdn10  d4n    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10  nf=10 ad=1.45 as=1.74 pd=12.9  ps=15.5    $ 10 fingers
xdn1a  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ finger 1 of 4, 0.4 ibias in all
xdn1b  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ finger 2 of 4
xdn1c  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ finger 3 of 4
xdn1d  d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ finger 4 of 4
xdp10  d4p    d4p    vdd  vdd  sky130_fd_pr__pfet_01v8     l=8  w=10  nf=10 ad=1.45 as=1.74 pd=12.9  ps=15.5    $ 10 fingers
xt4    itail4 d4p    vdd  vdd  sky130_fd_pr__pfet_01v8     l=8  w=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ 1 finger, ibias / 25
xt4f   itail4 g4f    vdd  vdd  sky130_fd_pr__pfet_01v8     l=8  w=31  nf=31 ad=4.50 as=4.79 pd=40.0  ps=42.6    $ 31 fingers, fast-settle x 32

* ---------------------------------------------------------------- fast-settle switch
* Pass devices and pull-ups here and in the buffer bias are 0.42/1 and
* carry no DC current. At ff, 1.98 V, 85 C an off pfet_01v8 of 0.15 um
* leaked 7.3 nA into vbp from the buffer bias and 4.6 nA into d4p, whose
* diode carries 0.4 ibias. At 1 um the leak is a few fA.
xfip   fastb  fast   vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
xfin   fastb  fast   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xfs    g4f    fastb  d4p  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, long against leakage
xfn    g4f    fast   d4p  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, nFET half, long as the pFET half
xfp    g4f    fast   vdd  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up, long against leakage

* ---------------------------------------------------------------- buffer bias
xbip   bufb   buf_en vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
xbin   bufb   buf_en vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xbs    gbuf   bufb   vbp  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, long against leakage
xbn    gbuf   buf_en vbp  vss  sky130_fd_pr__nfet_01v8_lvt l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, nFET half, long as the pFET half
xbp    gbuf   buf_en vdd  vdd  sky130_fd_pr__pfet_01v8     l=1    w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up, long against leakage
xtb    ibuf   gbuf   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=18  nf=3  ad=3.48 as=3.48 pd=25.16 ps=25.16   $ one unit, 2 x ibias

.ends bias
