* headroom: tail headroom and tail and load current swing at full-scale output
* ============================================================================
* headroom.sp
* Tail headroom and current swing at full scale
* ============================================================================
* Reads nodes and devices inside gm_core by their schematic names, so it
* runs on the schematic (make r2, make r11 pass --schematic).

.include "board.spice"
.param code = 0

* ---------------------------------------------------------------- input tone from 0.2 ms, 400 mVpp at the output
vinp   sigp   vcmsrc dc 0 sin(0 {0.1/pow(2, code)} 1k 0.2m 0 0)
vinn   sign   vcmsrc dc 0 sin(0 {-0.1/pow(2, code)} 1k 0.2m 0 0)
rinp   sigp   inp    1k
rinn   sign   inn    1k

* ---------------------------------------------------------------- logic pins, register in reset
vgain0 gain0  0      {(code==1 || code==3) ? vdd : 0}
vgain1 gain1  0      {(code>=2) ? vdd : 0}
vrst   rst_n  0      0
vsclk  sclk   0      0
vcsn   csn    0      {vdd}
vsdi   sdi    0      0

.tran 1u 5m 0 2u
.control
* ngspice keeps a device current only when it is named before the run.
save all
+ @m.xdut.xstage.xcore.xarr.xu1a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xu9a.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl1p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstage.xcore.xarr.xl9p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xt3pa.msky130_fd_pr__pfet_01v8[id]
run

* ---------------------------------------------------------------- tail drops, finger currents, output
let drop_g1 = v(vdd) - v(xdut.xstage.xcore.t1)
let drop_g2 = v(vdd) - v(xdut.xstage.xcore.t9)
let drop_g3 = v(vdd) - v(xdut.itail3p)
let drop_cm = v(vdd) - v(xdut.xstage.xcm.tail)
let drop_g5 = v(vdd) - v(xdut.itail5)
let unit_g1 = abs(@m.xdut.xstage.xcore.xarr.xu1a.msky130_fd_pr__pfet_01v8[id])
let unit_g2 = abs(@m.xdut.xstage.xcore.xarr.xu9a.msky130_fd_pr__pfet_01v8[id])
let load_g1 = abs(@m.xdut.xstage.xcore.xarr.xl1p.msky130_fd_pr__pfet_01v8[id])
let load_g2 = abs(@m.xdut.xstage.xcore.xarr.xl9p.msky130_fd_pr__pfet_01v8[id])
let tail_g3 = abs(@m.xdut.xbias.xt3pa.msky130_fd_pr__pfet_01v8[id])
let out_diff = v(outp) - v(outn)

* ---------------------------------------------------------------- last period on the 1 us grid
linearize drop_g1 drop_g2 drop_g3 drop_cm drop_g5 unit_g1 unit_g2 load_g1 load_g2 tail_g3 out_diff
let step = time[1] - time[0]
let last = length(time) - 1
let first = last - nint(1m/step)
set first = $&first
set last = $&last

* ---------------------------------------------------------------- least vdd - tail
let headroom_g1 = vecmin(drop_g1[$first,$last])
let headroom_g2 = vecmin(drop_g2[$first,$last])
let headroom_g3 = vecmin(drop_g3[$first,$last])
let headroom_cm = vecmin(drop_cm[$first,$last])
let headroom_g5 = vecmin(drop_g5[$first,$last])
print headroom_g1 headroom_g2 headroom_g3 headroom_cm headroom_g5

* ---------------------------------------------------------------- finger current swing, percent of its mean
let swing_unit_g1_pct = 100*(vecmax(unit_g1[$first,$last]) - vecmin(unit_g1[$first,$last]))/mean(unit_g1[$first,$last])
let swing_unit_g2_pct = 100*(vecmax(unit_g2[$first,$last]) - vecmin(unit_g2[$first,$last]))/mean(unit_g2[$first,$last])
let swing_load_g1_pct = 100*(vecmax(load_g1[$first,$last]) - vecmin(load_g1[$first,$last]))/mean(load_g1[$first,$last])
let swing_load_g2_pct = 100*(vecmax(load_g2[$first,$last]) - vecmin(load_g2[$first,$last]))/mean(load_g2[$first,$last])
let swing_tail_g3_pct = 100*(vecmax(tail_g3[$first,$last]) - vecmin(tail_g3[$first,$last]))/mean(tail_g3[$first,$last])
print swing_unit_g1_pct swing_unit_g2_pct swing_load_g1_pct swing_load_g2_pct swing_tail_g3_pct

* ---------------------------------------------------------------- output swing reached
let out_pp_mv = 1000*(vecmax(out_diff[$first,$last]) - vecmin(out_diff[$first,$last]))
print out_pp_mv
.endc
.end
