* headroom: tail voltages and unit currents as amp rises to vcm + 0.2 V

.include "../cells/gm_core.spice"
.include "../cells/bias.spice"
.param code = 3

* ---------------------------------------------------------------- supply, bias, core
vsup   vdd    0     {vdd}
bibias ibias  0     i='100n*(temper+273.15)/300.15'
vcm    cm     0     {vdd-0.6}
ven1   en1    0     {code>=1 ? vdd : 0}
ven2   en2    0     {code>=2 ? vdd : 0}
ven4   en4    0     {code>=3 ? vdd : 0}
vsrv   srv    0     {vdd-0.6}
xbias  ibias  0 0 vbp vcn vcp itail3 itail4 ibuf vdd 0 bias
xcore  cm cm srv amp vbp en1 en2 en4 vcn vcp vdd 0 gm_core
xg3    amp out out itail3 vcn vcp vdd 0 wlr_ota
rl4    itail4 0     1g
rlb    ibuf   0     1meg
cout   out    0     1p

.control
op
let unit_g1_na = abs(1e9*@m.xcore.xarr.xu1.msky130_fd_pr__pfet_01v8[id])
let unit_g2_na = abs(1e9*@m.xcore.xarr.xu9.msky130_fd_pr__pfet_01v8[id])
let tail_g3_na = abs(1e9*@m.xbias.xt3.msky130_fd_pr__pfet_01v8[id])
set g1_nominal = $&unit_g1_na
set g2_nominal = $&unit_g2_na
set g3_nominal = $&tail_g3_na
print unit_g1_na unit_g2_na tail_g3_na

* srv, and with it amp and out, up to vcm + 0.2 V
let top = v(cm) + 0.2
set top_now = $&top
dc vsrv $top_now $top_now 0.1
let headroom_g1 = v(vdd) - v(xcore.t1)
let headroom_g2 = v(vdd) - v(xcore.t9)
let headroom_g3 = v(vdd) - v(itail3)
let amp_top = v(amp)
let shift_g1_pct = 100*(abs(1e9*@m.xcore.xarr.xu1.msky130_fd_pr__pfet_01v8[id])/$g1_nominal - 1)
let shift_g2_pct = 100*(abs(1e9*@m.xcore.xarr.xu9.msky130_fd_pr__pfet_01v8[id])/$g2_nominal - 1)
let shift_g3_pct = 100*(abs(1e9*@m.xbias.xt3.msky130_fd_pr__pfet_01v8[id])/$g3_nominal - 1)
let mirror_g2 = v(vdd) - v(xcore.xg2.xo)
let cascode_g2 = v(xcore.xg2.xo) - v(amp)
let mirror_g3 = v(vdd) - v(xg3.xo)
let cascode_g3 = v(xg3.xo) - v(out)
print amp_top headroom_g1 headroom_g2 headroom_g3 shift_g1_pct shift_g2_pct shift_g3_pct
print mirror_g2 cascode_g2 mirror_g3 cascode_g3
.endc
.end
