* ============================================================================
* bias.spice
* Reference mirror, cascode biases and G3, G4, buffer tails
* ============================================================================
* Every current is a count of the reference device (pfet_01v8, 10/20) that
* carries ibias. The G4 tail is divided by 100 in two nFET and pFET steps.

.subckt bias ibias fast buf_en vbp vcn vcp itail3 itail4 ibuf vdd vss

* ---------------------------------------------------------------- reference
xref   vbp    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=10  nf=1  ad=2.90 as=2.90 pd=20.58 ps=20.58   $ one finger of a gain_array unit
xrpin  ibias  vbp    vss       sky130_fd_pr__res_high_po   w=1  l=30                                          $ pin resistor, about 10 kOhm

* ---------------------------------------------------------------- nFET cascode bias
xcsrc  vcn    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=10  nf=1  ad=2.90 as=2.90 pd=20.58 ps=20.58   $ 1 x ibias
xcnt   vcn    vcn    nmid vss  sky130_fd_pr__nfet_01v8_lvt l=2  w=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58    $ replica of the slice cascode
xcnb   nmid   nmid   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=2  w=16  nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica of GM, sets the mirror drain

* ---------------------------------------------------------------- pFET cascode bias
xcpk   vcp    nmid   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=2  w=16  nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 1 x ibias sink
xcpd   vcp    vcp    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=8  w=0.5 nf=1  ad=0.15 as=0.15 pd=1.58  ps=1.58    $ narrow, splits the drop between G3's mirror and G2's cascode

* ---------------------------------------------------------------- G3 tail
xt3    itail3 vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ 10 fingers, 1.0 uA

* ---------------------------------------------------------------- G4 tail, divided by 100
xdsrc  d4n    vbp    vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=10  nf=1  ad=2.90 as=2.90 pd=20.58 ps=20.58   $ 1 x ibias
xdn10  d4n    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=10  nf=10 ad=1.45 as=1.74 pd=12.9  ps=15.5    $ 10 fingers
xdn1   d4p    d4n    vss  vss  sky130_fd_pr__nfet_01v8_lvt l=8  w=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ 1 finger, ibias / 10
xdp10  d4p    d4p    vdd  vdd  sky130_fd_pr__pfet_01v8     l=8  w=10  nf=10 ad=1.45 as=1.74 pd=12.9  ps=15.5    $ 10 fingers
xt4    itail4 d4p    vdd  vdd  sky130_fd_pr__pfet_01v8     l=8  w=1   nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ 1 finger, ibias / 100
xt4f   itail4 g4f    vdd  vdd  sky130_fd_pr__pfet_01v8     l=8  w=31  nf=31 ad=4.50 as=4.79 pd=40.0  ps=42.6    $ 31 fingers, fast-settle x 32

* ---------------------------------------------------------------- fast-settle switch
xfip   fastb  fast   vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
xfin   fastb  fast   vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xfs    g4f    fastb  d4p  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass
xfn    g4f    fast   d4p  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, nFET half
xfp    g4f    fast   vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up

* ---------------------------------------------------------------- buffer bias
xbip   bufb   buf_en vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter
xbin   bufb   buf_en vss  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
xbs    gbuf   bufb   vbp  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass
xbn    gbuf   buf_en vbp  vss  sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass, nFET half
xbp    gbuf   buf_en vdd  vdd  sky130_fd_pr__pfet_01v8     l=0.15 w=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pull-up
xtb    ibuf   gbuf   vdd  vdd  sky130_fd_pr__pfet_01v8     l=20 w=20  nf=2  ad=2.90 as=5.80 pd=20.58 ps=41.16   $ one unit, 2 x ibias

.ends bias
