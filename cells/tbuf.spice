* ============================================================================
* tbuf.spice
* Test bus mux and switched Miller buffer
* ============================================================================

.subckt tbuf outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd vss

* ---------------------------------------------------------------- source mux

* outp and outn are high-impedance nodes, so each switch is the smallest
* that passes vcm +- 0.2 V and adds little more than its junctions there.
xs1n  x       sel_outp   outp    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest switch, least load on outp
xs1p  x       sel_outp_n outp    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest switch, carries the signal near vcm
xs2n  x       sel_outn   outn    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as outp, keeps the pair's loads equal
xs2p  x       sel_outn_n outn    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same as outp, keeps the pair's loads equal
xs3n  x       sel_vcm    vcm     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same switch as the signal paths
xs3p  x       sel_vcm_n  vcm     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same switch as the signal paths

* ---------------------------------------------------------------- bias

xmb   ibuf    ibuf       vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ unit, long for matching
xmt1  tail    ibuf       vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ tail, unit 1 of 2
xmt2  tail    ibuf       vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ tail, unit 2 of 2

* ---------------------------------------------------------------- input stage

* The pair is nFET because its input reaches vdd - 0.4 V. The lvt mirror
* and the pair's body effect keep it saturated there.
xm1   stage1  x          tail    vss sky130_fd_pr__nfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ weak inversion, small gate load on the mux
xm2   mirror  atb        tail    vss sky130_fd_pr__nfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ matches xm1
xm3   mirror  mirror     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ low Vsg for input headroom, l=2 for gain
xm4   stage1  mirror     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ matches xm3

* ---------------------------------------------------------------- output stage

xm6   atb     stage1     head    vdd sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=1 ad=9.28   as=9.28   pd=64.58 ps=64.58 $ xm3's current density at 1.6 uA
xm71  atb     ibuf       vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sink, unit 1 of 2
xm72  atb     ibuf       vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sink, unit 2 of 2

* compensation
* The nulling resistor is far above 1/gm of xm6, so its zero sits in the left
* half plane near the 20 pF load pole and lifts the phase at crossover.
xrz   stage1  null       vss         sky130_fd_pr__res_high_po   w=0.35 l=300                                             $ about 280 kOhm, zero near the load pole
xcc   null    atb                    sky130_fd_pr__cap_mim_m3_1  w=30   l=30                                              $ 1.8 pF, crossover near 300 kHz

* ---------------------------------------------------------------- power down

* With buf_en low the bias current is shunted, the tails stop, xoffp lifts
* xm6's gate to vdd and xhead opens its source, so atb floats while the mux is
* open. The header is needed because the wide lvt xm6 alone leaks tens of nA
* at ff and 85 C with its gate at vdd.
xoffp stage1  buf_en     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, only holds a gate
xoffn ibuf    buf_en_n   vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, only holds a gate
xhead head    buf_en_n   vdd     vdd sky130_fd_pr__pfet_01v8     w=16   l=0.5  nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ header, 570 Ohm on against 36 kOhm 1/gm of xm6, standard Vt for leakage

* ---------------------------------------------------------------- wire loads

cwx   x       vss 10f                                                                                                         $ mux bus to three sources
cwa   atb     vss 10f                                                                                                         $ output to the bus pad
cws   stage1  vss 5f                                                                                                          $ through the compensation

.ends tbuf
