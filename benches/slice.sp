* slice: one wlr_ota slice on three tail fingers, g_m, V_L, kappa, noise and N
* ============================================================================
* slice.sp
* One transconductor slice on the real bias
* ============================================================================

.include "../cells/wlr_ota.spice"
.include "../cells/bias.spice"

* ---------------------------------------------------------------- supply and bias
vsup   vdd    0      {vdd}
bibias ibias  0      i = 100n * (temper+273.15)/300.15
vhold  hold   0      {vdd-0.6}
xbias  ibias  0 0 0 0 0 0 0 0 vbp vcn vcp hold hold hold hold hold hold hold vdd 0 bias

* ---------------------------------------------------------------- wells, differential drive vd
vcm    cm     0      {vdd-0.6}
vd     vdn    0      dc 0
ewp    inp    cm     vdn 0  0.5
ewn    inn    cm     vdn 0 -0.5

* ---------------------------------------------------------------- slice on three gain_array fingers
xt1    tail   vbp    vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt2    tail   vbp    vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3    tail   vbp    vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
voutp  outp   0      {vdd-0.6}
voutn  outn   0      {vdd-0.6}
xdut   inp inn outp outn tail vcn 0 wlr_ota

* ---------------------------------------------------------------- second slice for noise
* The inductors hold the outputs at vdd - 0.6 V at DC and are open from
* 100 Hz up, so the slice sees only the 100 MOhm loads. The loads are
* noiseless to leave the slice's own noise.
vnin   inz    cm     dc 0 ac 1
xtz1   tailz  vbp    vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtz2   tailz  vbp    vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtz3   tailz  vbp    vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnz    inz cm outpz outnz tailz vcn 0 wlr_ota
lzp    outpz  hold   1e9
lzn    outnz  hold   1e9
rzp    outpz  hold   100meg noisy=0
rzn    outnz  hold   100meg noisy=0

* ---------------------------------------------------------------- lone res_high_po of the slice's size
ires   0      rtop   dc 100n ac 1
xres   rtop   0 0    sky130_fd_pr__res_high_po w=0.35 l=80

* ---------------------------------------------------------------- temperature in kelvin
btemp  kelvin 0      v = temper + 273.15
rtemp  kelvin 0      1meg

.control

* ---------------------------------------------------------------- operating point, wells at vdd - 0.6 V
op
let itail = abs(@m.xt1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xt2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xt3.msky130_fd_pr__pfet_01v8[id])
let itail_na = 1e9*itail
let armfrac = abs(@m.xdut.xwp.msky130_fd_pr__pfet_01v8[id])/itail
let gm_w = @m.xdut.xwp.msky130_fd_pr__pfet_01v8[gm]
let gmbs_w = @m.xdut.xwp.msky130_fd_pr__pfet_01v8[gmbs]
let kappa = gm_w/(gm_w + gmbs_w)
let resistance = v(rtop)/100n
let cm_mid = v(vdd) - 0.6
let cm_low = v(vdd) - 0.7
let cm_high = v(vdd) - 0.5
set itail_now = $&itail
set kelvin_now = $&v(kelvin)
set r_now = $&resistance
set cm_mid_now = $&cm_mid
set cm_low_now = $&cm_low
set cm_high_now = $&cm_high
print itail_na armfrac kappa

* ---------------------------------------------------------------- g_m at three well levels
dc vd -5m 5m 5m
let gm_ns = 1e9*((i(voutp)[2] - i(voutn)[2]) - (i(voutp)[0] - i(voutn)[0]))/10m
set gm_now = $&gm_ns
let vl = (2/3)*$itail_now/(1e-9*gm_ns)
set vl_now = $&vl
print gm_ns vl

alter vcm dc = $cm_low_now
dc vd -5m 5m 5m
let g_low = 1e9*((i(voutp)[2] - i(voutn)[2]) - (i(voutp)[0] - i(voutn)[0]))/10m
set g_low_now = $&g_low
alter vcm dc = $cm_high_now
dc vd -5m 5m 5m
let g_high = 1e9*((i(voutp)[2] - i(voutn)[2]) - (i(voutp)[0] - i(voutn)[0]))/10m
let s_per_v = (g_high - $g_low_now)/(0.2*$gm_now)
print s_per_v

* ---------------------------------------------------------------- tail headroom, wells at vdd - 0.5 V
op
let tail_headroom = v(vdd) - v(tail)
print tail_headroom
alter vcm dc = $cm_mid_now

* ---------------------------------------------------------------- input noise of the second slice
* vn_100_nv is the 1/f part at 100 Hz, the density there less the white
* density in power. N counts shot sources of one arm's current (I_tail / 3)
* referred through g_m, vn^2 = N 2q (I_tail/3) / g_m^2, which with
* V_L = (2/3) I_tail / g_m is N = vn^2 I_tail / (1.5 q V_L^2).
noise v(outpz, outnz) vnin dec 1 100 10k
setplot previous
let vn_10k_nv = 1e9*inoise_spectrum[2]
let vn_100_nv = 1e9*sqrt(inoise_spectrum[0]^2 - inoise_spectrum[2]^2)
let n_eff = (inoise_spectrum[2]^2)*$itail_now/(1.5*echarge*$vl_now^2)
print vn_10k_nv vn_100_nv n_eff

* ---------------------------------------------------------------- thermal noise of the lone resistor
noise v(rtop) ires dec 1 100 10k
setplot previous
let res_noise_ratio = onoise_spectrum[2]/sqrt(4*boltz*$kelvin_now*$r_now)
print res_noise_ratio
.endc
.end
