* ============================================================================
* gain_array.spice
* Matched tail units for G1 and G2 slices
* ============================================================================
* Every unit is two fingers of the reference device in bias, so u = 2 ibias.
* Groups are switched at the gate: an off group has its gate line pulled to
* vdd, so the units carry no current and their slices are dark.

.subckt gain_array vbp en1 en2 en4 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdd vss

* ---------------------------------------------------------------- units
* W = 2 x 10 um, L = 20 um: 400 um2 a unit keeps the 8:1 ratio error near
* 0.4 % sigma, and W/L = 1 keeps the saturation voltage near 0.12 V.
xu1  t1  vbp  vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ G1 slice 1, always on
xu2  t2  g1   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ G1 slice 2, group 1
xu3  t3  g2   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ group 2
xu4  t4  g2   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ group 2
xu5  t5  g4   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ group 4
xu6  t6  g4   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ group 4
xu7  t7  g4   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ group 4
xu8  t8  g4   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ group 4
xu9  t9  vbp  vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ G2, always on

* ---------------------------------------------------------------- dummies
xd1  vdd vdd  vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ array end
xd2  vdd vdd  vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16  $ array end

* ---------------------------------------------------------------- gate switches
* Each pass switch is a transmission gate, because at ss, 1.62 V, -40 C vbp
* sits near 0.7 V where a lone pFET does not conduct. Off-state pull-ups hold
* the gate line at vdd.
xi1p b1  en1 vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter
xi1n b1  en1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ enable inverter
xs1  g1  b1  vbp vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass, on when en1 is high
xn1  g1  en1 vbp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, nFET half for vbp near 0.7 V
xp1  g1  en1 vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up, on when en1 is low

xi2p b2  en2 vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter
xi2n b2  en2 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ enable inverter
xs2  g2  b2  vbp vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass
xn2  g2  en2 vbp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, nFET half for vbp near 0.7 V
xp2  g2  en2 vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up

xi4p b4  en4 vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable inverter
xi4n b4  en4 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ enable inverter
xs4  g4  b4  vbp vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass
xn4  g4  en4 vbp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, nFET half for vbp near 0.7 V
xp4  g4  en4 vdd vdd sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up

.ends gain_array
