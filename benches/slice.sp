* slice: one wlr_ota slice, transconductance against common mode, V_L, kappa, N

.include "../cells/wlr_ota.spice"
.include "../cells/bias.spice"

* ---------------------------------------------------------------- supply, bias, slice
vsup   vdd    0     {vdd}
bibias ibias  0     i='100n*(temper+273.15)/300.15'
xbias  ibias  0 0 vbp vcn vcp itail3 itail4 ibuf vdd 0 bias
xunit  tail   vbp   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16
rl3    itail3 0     1meg
rl4    itail4 0     1g
rlb    ibuf   0     1meg
vcm    cm     0     {vdd-0.6}
vdiff  inp    cm    dc 0 ac 1
vout   out    0     {vdd-0.6}
xdut   inp cm out tail vcn vcp vdd 0 wlr_ota

* ---------------------------------------------------------------- second slice into 100 MOhm for noise
xunitn tailn  vbp   vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=20 nf=2 ad=2.90 as=5.80 pd=20.58 ps=41.16
vnin   inn    cm    dc 0 ac 1
rload  outn   cm    100meg
xnoise inn cm outn tailn vcn vcp vdd 0 wlr_ota

.control
op
let itail = @m.xunit.msky130_fd_pr__pfet_01v8[id]
let gm_w = @m.xdut.xwp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmb_w = @m.xdut.xwp.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let kappa = gm_w/(gm_w+gmb_w)
let tail_headroom = v(vdd)-v(tail)
let itail_na = abs(1e9*itail)
set tail_now = $&itail
print kappa tail_headroom itail_na

* transconductance at vdd - 0.6 V and its slope with common mode
dc vdiff -5m 5m 5m
let gm_ns = 1e9*(i(vout)[2]-i(vout)[0])/10m
let vl = (2/3)*abs($tail_now)/(1e-9*gm_ns)
set vl_now = $&vl
print gm_ns vl
foreach tenths 8 10 12 14 16
  let level = $tenths/10
  alter vcm dc = $&level
  dc vdiff -5m 5m 5m
  let g = 1e9*(i(vout)[2]-i(vout)[0])/10m
  echo "gm_ns_cm$tenths = $&g"
end
alter vcm dc = 1.1
dc vdiff -5m 5m 5m
let g_low = (i(vout)[2]-i(vout)[0])/10m
set g_low_now = $&g_low
alter vcm dc = 1.3
dc vdiff -5m 5m 5m
let g_high = (i(vout)[2]-i(vout)[0])/10m
let s_per_v = 2*(g_high-$g_low_now)/(0.2*(g_high+$g_low_now))
print s_per_v

* noise of the second slice, white part at 10 kHz and 1/f part at 100 Hz
noise v(outn) vnin dec 10 100 10k
setplot previous
let density = inoise_spectrum
let n_eff = (density[20]^2)*abs($tail_now)/(1.5*1.602e-19*$vl_now^2)
let vn_100_nv = 1e9*density[0]
let vn_10k_nv = 1e9*density[20]
print n_eff vn_100_nv vn_10k_nv
.endc
.end
