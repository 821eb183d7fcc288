* branches: supply current and the current of each branch at code 3, buffer off
* ============================================================================
* branches.sp
* Supply current by branch at code 3
* ============================================================================
* Reads nodes and devices inside gm_core by their schematic names, so it
* runs on the schematic (make r2, make r11 pass --schematic).

.include "board.spice"
.param code = 3

* ---------------------------------------------------------------- input at rest
rinp   vcmsrc inp    1k
rinn   vcmsrc inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

* The currents are averaged late in a transient, because an operating point
* that falls back to a transient one can leave the register's latches
* between states.
.tran 1u 1m
.control
* ngspice keeps a device current only when it is named before the run.
save all
+ @m.xdut.xstage.xcore.xarr.xu1a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu1b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu1c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu2b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu2c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu3a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu3b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu3c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu4a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu4b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu4c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu5a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu5b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu5c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu6a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu6b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu6c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu7a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu7b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu7c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu8a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu8b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu8c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu9a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu9b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu9c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl1p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl1n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl2p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl2n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl3p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl3n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl4p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl4n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl5p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl5n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl6p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl6n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl7p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl7n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl8p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl8n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl9p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl9n.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3pa.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3pb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3pc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3pd.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3pe.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3na.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3nb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3nc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3nd.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3ne.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xg3p.xpd.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xg3p.xpo.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xg3n.xpd.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xg3n.xpo.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xt1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xt2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xt3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xt4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xsp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xsn3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xsp0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcm.xsn0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt5.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xl5pc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xl5nc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt4f.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xg4.xpd.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xg4.xpo.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xref.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xcsc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xcpd.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xdsrc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xdp10.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd1a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd1b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd2a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd2b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd2c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd3a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd3b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd3c.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd3d.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd3e.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd3f.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xd3g.msky130_fd_pr__pfet_01v8[id]
run

* ---------------------------------------------------------------- supply
let supply = -i(vsup)

* ---------------------------------------------------------------- branches from vdd
let g1_tail = abs(@m.xdut.xstage.xcore.xarr.xu1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu1b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu1c.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xu2a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu2b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu2c.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xu3a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu3b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu3c.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xu4a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu4b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu4c.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xu5a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu5b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu5c.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xu6a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu6b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu6c.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xu7a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu7b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu7c.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xu8a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu8b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu8c.msky130_fd_pr__pfet_01v8[id])
let g2_tail = abs(@m.xdut.xstage.xcore.xarr.xu9a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu9b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xu9c.msky130_fd_pr__pfet_01v8[id])
let g1_load = abs(@m.xdut.xstage.xcore.xarr.xl1p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl1n.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl2p.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xl2n.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl3p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl3n.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xl4p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl4n.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl5p.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xl5n.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl6p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl6n.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xl7p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl7n.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl8p.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcore.xarr.xl8n.msky130_fd_pr__pfet_01v8[id])
let g2_load = abs(@m.xdut.xstage.xcore.xarr.xl9p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcore.xarr.xl9n.msky130_fd_pr__pfet_01v8[id])
let g3p_tail = abs(@m.xdut.xbias.xt3pa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt3pb.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xbias.xt3pc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt3pd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt3pe.msky130_fd_pr__pfet_01v8[id])
let g3n_tail = abs(@m.xdut.xbias.xt3na.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt3nb.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xbias.xt3nc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt3nd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt3ne.msky130_fd_pr__pfet_01v8[id])
let g3p_mirror = abs(@m.xdut.xstage.xg3p.xpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xg3p.xpo.msky130_fd_pr__pfet_01v8[id])
let g3n_mirror = abs(@m.xdut.xstage.xg3n.xpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xg3n.xpo.msky130_fd_pr__pfet_01v8[id])
let cm_tail = abs(@m.xdut.xstage.xcm.xt1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcm.xt2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcm.xt3.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcm.xt4.msky130_fd_pr__pfet_01v8[id])
let cm_fixed = abs(@m.xdut.xstage.xcm.xsp3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcm.xsn3.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xstage.xcm.xsp0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xstage.xcm.xsn0.msky130_fd_pr__pfet_01v8[id])
let g5_tail = abs(@m.xdut.xbias.xt5.msky130_fd_pr__pfet_01v8[id])
let g5_load = abs(@m.xdut.xbias.xl5pc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xl5nc.msky130_fd_pr__pfet_01v8[id])
let g4_tail = abs(@m.xdut.xbias.xt4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt4f.msky130_fd_pr__pfet_01v8[id])
let g4_mirror = abs(@m.xdut.xg4.xpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xg4.xpo.msky130_fd_pr__pfet_01v8[id])
let reference = abs(@m.xdut.xbias.xref.msky130_fd_pr__pfet_01v8[id])
let cascode_bias = abs(@m.xdut.xbias.xcsc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xcpd.msky130_fd_pr__pfet_01v8_lvt[id])
let g3_bias = abs(@m.xdut.xbias.xd0.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd1b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd2a.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xbias.xd2b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd2c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd3a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd3b.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xbias.xd3c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd3d.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd3e.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xd3f.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xbias.xd3g.msky130_fd_pr__pfet_01v8[id])
let g4_divider = abs(@m.xdut.xbias.xdsrc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xdp10.msky130_fd_pr__pfet_01v8[id])

* ---------------------------------------------------------------- averages over the second half
linearize supply g1_tail g2_tail g1_load g2_load g3p_tail g3n_tail g3p_mirror g3n_mirror
+ cm_tail cm_fixed g5_tail g5_load g4_tail g4_mirror reference cascode_bias g3_bias g4_divider
let last = length(time) - 1
let first = floor(last/2)
set first = $&first
set last = $&last
let idd_ua = 1e6*mean(supply[$first,$last])
let g1_tail_ua = 1e6*mean(g1_tail[$first,$last])
let g2_tail_ua = 1e6*mean(g2_tail[$first,$last])
let g1_load_ua = 1e6*mean(g1_load[$first,$last])
let g2_load_ua = 1e6*mean(g2_load[$first,$last])
let g3p_tail_ua = 1e6*mean(g3p_tail[$first,$last])
let g3n_tail_ua = 1e6*mean(g3n_tail[$first,$last])
let g3p_mirror_ua = 1e6*mean(g3p_mirror[$first,$last])
let g3n_mirror_ua = 1e6*mean(g3n_mirror[$first,$last])
let cm_tail_ua = 1e6*mean(cm_tail[$first,$last])
let cm_fixed_ua = 1e6*mean(cm_fixed[$first,$last])
let g5_tail_ua = 1e6*mean(g5_tail[$first,$last])
let g5_load_ua = 1e6*mean(g5_load[$first,$last])
let g4_tail_ua = 1e6*mean(g4_tail[$first,$last])
let g4_mirror_ua = 1e6*mean(g4_mirror[$first,$last])
let reference_ua = 1e6*mean(reference[$first,$last])
let cascode_bias_ua = 1e6*mean(cascode_bias[$first,$last])
let g3_bias_ua = 1e6*mean(g3_bias[$first,$last])
let g4_divider_ua = 1e6*mean(g4_divider[$first,$last])

* ---------------------------------------------------------------- logic and leakage
let listed_ua = g1_tail_ua + g2_tail_ua + g1_load_ua + g2_load_ua + g3p_tail_ua + g3n_tail_ua
+ + g3p_mirror_ua + g3n_mirror_ua + cm_tail_ua + cm_fixed_ua + g5_tail_ua + g5_load_ua
+ + g4_tail_ua + g4_mirror_ua + reference_ua + cascode_bias_ua + g3_bias_ua + g4_divider_ua
let rest_ua = idd_ua - listed_ua
print idd_ua
print g1_tail_ua g2_tail_ua g1_load_ua g2_load_ua g3p_tail_ua g3n_tail_ua g3p_mirror_ua g3n_mirror_ua
print cm_tail_ua cm_fixed_ua g5_tail_ua g5_load_ua g4_tail_ua g4_mirror_ua reference_ua cascode_bias_ua g3_bias_ua g4_divider_ua
print rest_ua
.endc
.end
