* ============================================================================
* cm_sense.spice
* Common-mode sense of amp and amp_n, trim into both
* ============================================================================
* The sense arms are degenerated like the slice, but harder, because the
* loop holds amp's common mode to whatever even-order residue they leave.
* cmi is a high-impedance node, so the loop has the gain to take the few
* percent by which the slices' arms and their load fingers differ.

.subckt cm_sense sense_p sense_n amp amp_n vcm vbp vcp vcn vdd vss

* ---------------------------------------------------------------- tail
xt1   tail  vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ gain_array finger
xt2   tail  vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ four fingers, one an arm
xt3   tail  vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ four fingers, one an arm
xt4   tail  vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ four fingers, one an arm

* ---------------------------------------------------------------- sense arms on amp and amp_n
xra   tail  sa   vss         sky130_fd_pr__res_high_po   w=0.35 l=1000                                       $ about 0.9 MOhm, I R / U_T near 2.5
xrb   tail  sb   vss         sky130_fd_pr__res_high_po   w=0.35 l=1000                                       $ matched to xra
xwa   cma   cma  sa  sense_p sky130_fd_pr__pfet_01v8_lvt l=2  w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58    $ the slice's W, own n-well
xwb   cma   cma  sb  sense_n sky130_fd_pr__pfet_01v8_lvt l=2  w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58    $ the slice's W, own n-well
xda1  cma   cma  vss  vss    sky130_fd_pr__nfet_01v8_lvt l=16 w=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ diode finger 8/16, gate degeneration; the lvt W here stays reverse-biased
xda2  cma   cma  vss  vss    sky130_fd_pr__nfet_01v8_lvt l=16 w=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ diode finger

* ---------------------------------------------------------------- reference arms on vcm
* Their gates share the sense diode, and their drains meet its mirror at
* cmi, so the pair is one amplifier with a single mirror to match.
xrc   tail  sc   vss         sky130_fd_pr__res_high_po   w=0.35 l=1000                                       $ matched to xra
xrd   tail  sd   vss         sky130_fd_pr__res_high_po   w=0.35 l=1000                                       $ matched to xra
xwc   cmi   cma  sc   vcm    sky130_fd_pr__pfet_01v8_lvt l=2  w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58    $ matched to xwa
xwd   cmi   cma  sd   vcm    sky130_fd_pr__pfet_01v8_lvt l=2  w=20 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58    $ matched to xwb
xmi1  cmi   cma  vss  vss    sky130_fd_pr__nfet_01v8_lvt l=16 w=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ diode finger, mirror of xda1
xmi2  cmi   cma  vss  vss    sky130_fd_pr__nfet_01v8_lvt l=16 w=8  nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ diode finger, mirror of xda2

* ---------------------------------------------------------------- compensation
* cmi rises with the common mode and settles only where the two arm pairs
* carry equal currents. The Miller capacitors set the loop's crossover.
xmcp  amp   cmi              sky130_fd_pr__cap_mim_m3_1  w=22 l=22                                           $ Miller, 1 pF a side
xmcn  amp_n cmi              sky130_fd_pr__cap_mim_m3_1  w=22 l=22                                           $ Miller, 1 pF a side

* ---------------------------------------------------------------- trim
* Each slice's bump pair takes a current that is even in its input, so the
* slices put a common-mode current at 2f into amp and amp_n, which the loop
* returns through xmp and xmn. Whatever part of it the two sinks do not
* share equally is a differential current at 2f, and G2 turns it into a
* second harmonic. Each sink is therefore degenerated: with g_m R near 2 a
* threshold difference moves its g_m (1 + g_m R)^2, about 9 times, less,
* and the resistors match to about 0.1 %. At about 100 nA the sink's
* g_m / (1 + g_m R) is near 0.9 uS, which keeps the loop's second pole high.
* W/L 8 sets the sink's gate plus its resistor's drop near cma, so the
* mirror xmi sees nearly the drain voltage of its diode and adds little
* offset to the common mode of amp.
xmp   yp    cmi  sp   vss    sky130_fd_pr__nfet_01v8_lvt l=2  w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ W/L 8 for cmi near cma; 32 um2 for matching
xrmp  sp    vss  vss         sky130_fd_pr__res_high_po   w=0.35 l=700                                        $ 0.07 V and g_m R near 2 at 100 nA
xmn   yn    cmi  sn   vss    sky130_fd_pr__nfet_01v8_lvt l=2  w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ matched to xmp
xrmn  sn    vss  vss         sky130_fd_pr__res_high_po   w=0.35 l=700                                        $ matched to xrmp
xcp   amp   vcn  yp   vss    sky130_fd_pr__nfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58     $ cascode as in the slice
xcn   amp_n vcn  yn   vss    sky130_fd_pr__nfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58     $ cascode as in the slice

* The fixed source is a finger and a third, about 96 nA at tt, so that the
* sinks carry the 100 nA above with the slices' few nA of excess.
xsp0  lp    vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ a whole finger
xsp1  lp    vbp  lp1  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ three fingers in series, a third
xsp2  lp1   vbp  lp2  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ of a finger, so the source needs
xsp3  lp2   vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ no device of another size
xsn0  ln    vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ matched to xsp0
xsn1  ln    vbp  ln1  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ matched to xsp1
xsn2  ln1   vbp  ln2  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ matched to xsp2
xsn3  ln2   vbp  vdd  vdd    sky130_fd_pr__pfet_01v8     l=20 w=6  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ matched to xsp3
xkp   amp   vcp  lp   vdd    sky130_fd_pr__pfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58     $ cascode as in gain_array
xkn   amp_n vcp  ln   vdd    sky130_fd_pr__pfet_01v8_lvt l=2  w=2  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58     $ cascode as in gain_array

.ends cm_sense
