* ---------------------------------------------------------------- tbuf.spice
* switched Miller buffer for the analog test bus
* ----------------------------------------------------------------------------

.subckt tbuf out amp vcm sel0 sel1 en ibuf atb vdd vss

* ---------------------------------------------------------------- select decode

* complements
xi0p  sel0_b  sel0    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xi0n  sel0_b  sel0    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xi1p  sel1_b  sel1    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xi1n  sel1_b  sel1    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xiep  en_b    en      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xien  en_b    en      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate

* pick out when sel0 & !sel1 & en
xa1p1 pick1_b sel0    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa1p2 pick1_b sel1_b  vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa1p3 pick1_b en      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa1n1 pick1_b sel0    pick1_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xa1n2 pick1_s sel1_b  pick1_t vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xa1n3 pick1_t en      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xb1p  pick1   pick1_b vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xb1n  pick1   pick1_b vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate

* pick amp when !sel0 & sel1 & en
xa2p1 pick2_b sel0_b  vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa2p2 pick2_b sel1    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa2p3 pick2_b en      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa2n1 pick2_b sel0_b  pick2_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xa2n2 pick2_s sel1    pick2_t vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xa2n3 pick2_t en      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xb2p  pick2   pick2_b vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xb2n  pick2   pick2_b vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate

* pick vcm when sel0 & sel1 & en
xa3p1 pick3_b sel0    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa3p2 pick3_b sel1    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa3p3 pick3_b en      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xa3n1 pick3_b sel0    pick3_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xa3n2 pick3_s sel1    pick3_t vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xa3n3 pick3_t en      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate
xb3p  pick3   pick3_b vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ logic, long gate for leakage
xb3n  pick3   pick3_b vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ least lvt width, long gate

* ---------------------------------------------------------------- source mux

* out and amp are high-impedance nodes, so the switches are the smallest that
* pass vcm +- 0.2 V and add only their junctions to those nodes.
xs1n  out     pick1   x       vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest switch, least load on out
xs1p  out     pick1_b x       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest switch, least load on out
xs2n  amp     pick2   x       vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest switch, least load on amp
xs2p  amp     pick2_b x       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ smallest switch, least load on amp
xs3n  vcm     pick3   x       vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same switch as the signal paths
xs3p  vcm     pick3_b x       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ same switch as the signal paths

* ---------------------------------------------------------------- bias

xmb   ibuf    ibuf    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ unit, long for matching
xmt1  tail    ibuf    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ tail, unit 1 of 2
xmt2  tail    ibuf    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ tail, unit 2 of 2

* ---------------------------------------------------------------- input stage

* The pair is nFET because its input reaches 1.42 V on a 1.62 V supply. The
* lvt mirror and the pair's body effect keep it saturated there.
xm1   stage1  x       tail    vss sky130_fd_pr__nfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ weak inversion, small gate load on out
xm2   mirror  atb     tail    vss sky130_fd_pr__nfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ matches xm1
xm3   mirror  mirror  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ low Vsg for input headroom, l=2 for gain
xm4   stage1  mirror  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ matches xm3

* ---------------------------------------------------------------- output stage

xm6   atb     stage1  vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=1 ad=9.28   as=9.28   pd=64.58 ps=64.58 $ xm3's current density at 1.6 uA
xm71  atb     ibuf    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sink, unit 1 of 2
xm72  atb     ibuf    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sink, unit 2 of 2

* compensation
* The nulling resistor is far above 1/gm of xm6, so its zero sits in the left
* half plane near the 20 pF load pole and lifts the phase at crossover.
xrz   stage1  null    vss         sky130_fd_pr__res_high_po   w=0.35 l=300                                             $ about 280 kOhm, zero near the load pole
xcc   null    atb                 sky130_fd_pr__cap_mim_m3_1  w=30   l=30                                              $ 1.8 pF, crossover near 300 kHz

* ---------------------------------------------------------------- power down

* With en low the bias source stops, xoffn empties the mirror gates and xoffp
* lifts xm6's gate to vdd, so atb floats.
xoffp stage1  en      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, only holds a gate
xoffn ibuf    en_b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small, only holds a gate

* ---------------------------------------------------------------- wire loads

cwx   x       vss 10f                                                                                                      $ mux bus to three sources
cwa   atb     vss 10f                                                                                                      $ output to the bus pad
cws   stage1  vss 5f                                                                                                       $ through the compensation

.ends tbuf
