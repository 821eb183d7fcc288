* branches: supply current of each branch at code 3, buffer off

.include "board.spice"
.param code = 3

* ---------------------------------------------------------------- input at rest, register in reset
rinp   vcmsrc inp    1k
rinn   vcmsrc inn    1k
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

.control
op
let total_ua = -1e6*i(vsup)
let reference_ua = 1e6*abs(@m.xdut.xbias.xref.msky130_fd_pr__pfet_01v8[id])
let cascode_bias_ua = 1e6*(abs(@m.xdut.xbias.xcsrc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xcpd.msky130_fd_pr__pfet_01v8_lvt[id]))
let g4_divider_ua = 1e6*(abs(@m.xdut.xbias.xdsrc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xdp10.msky130_fd_pr__pfet_01v8[id]))

* each slice draws its tail and two mirror branches from vdd
let g1_ua = 0
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1a.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1a.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1b.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1b.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1c.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1c.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1d.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1d.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1e.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1e.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1f.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1f.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1g.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1g.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*(abs(@m.xdut.xcore.xg1h.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg1h.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu1.msky130_fd_pr__pfet_01v8[id])
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu2.msky130_fd_pr__pfet_01v8[id])
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu3.msky130_fd_pr__pfet_01v8[id])
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu4.msky130_fd_pr__pfet_01v8[id])
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu5.msky130_fd_pr__pfet_01v8[id])
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu6.msky130_fd_pr__pfet_01v8[id])
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu7.msky130_fd_pr__pfet_01v8[id])
let g1_ua = g1_ua + 1e6*abs(@m.xdut.xcore.xarr.xu8.msky130_fd_pr__pfet_01v8[id])
let g2_ua = 1e6*(abs(@m.xdut.xcore.xarr.xu9.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xg2.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xg2.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g3_ua = 1e6*(abs(@m.xdut.xbias.xt3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xg3.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xg3.xpo.msky130_fd_pr__pfet_01v8_lvt[id]))
let g4_ua = 1e6*(abs(@m.xdut.xbias.xt4.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xt4f.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xg4.xpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xg4.xpo.msky130_fd_pr__pfet_01v8[id]))
let rest_ua = total_ua - reference_ua - cascode_bias_ua - g4_divider_ua - g1_ua - g2_ua - g3_ua - g4_ua
print total_ua reference_ua cascode_bias_ua g4_divider_ua g1_ua g2_ua g3_ua g4_ua rest_ua
.endc
.end
