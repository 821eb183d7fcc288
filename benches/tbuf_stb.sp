* tbuf_stb: test buffer loop gain into 20 pF and 1 MOhm
* ---------------------------------------------------------------- tbuf_stb.sp
* test buffer phase margin from its follower response
* ----------------------------------------------------------------------------

.include "../cells/tbuf.spice"

* ---------------------------------------------------------------- supplies and controls

vsupply vdd  0 {vdd}
vsel0   sel0 0 {vdd}
vsel1   sel1 0 0
ven     en   0 {vdd}

* PTAT buffer bias, pushed into the ibuf pin as the bias block's pFET mirror does
bibuf vdd ibuf i = 200n*(temper+273.15)/300.15

* ---------------------------------------------------------------- sources through the channel's impedances

vout  out_src 0 {vdd-0.6} ac 1
rout  out_src out 600k
cout  out 0 12p

vamp  amp_src 0 {vdd-0.6}
ramp  amp_src amp 5Meg
camp  amp 0 2.5p

vvcm  vcm_src 0 {vdd-0.6}
rvcm  vcm_src vcm 10k
cvcm  vcm 0 1p

* ---------------------------------------------------------------- device and load

xdut out amp vcm sel0 sel1 en ibuf atb vdd 0 tbuf

rload atb 0 1Meg
cload atb 0 20p

* ---------------------------------------------------------------- loop gain

* The buffer's feedback is a plain wire from atb to its inverting input, so
* the follower response H from the internal input x gives T = H/(1 - H).
.control
set num_threads=1
save v(atb) v(xdut.x)
ac dec 50 1m 100Meg

let follow    = v(atb)/v(xdut.x)
let loop      = follow/(1 - follow)
let loop_mag  = mag(loop)
let loop_db   = db(loop)
let loop_deg  = 180/pi*cph(loop)

meas ac ugf_hz   when loop_mag=1 fall=1
meas ac a_1k_db  find loop_db at=1k
meas ac ugf_deg  find loop_deg at=ugf_hz

* A loop that is positive at DC has no margin, however its phase wraps.
let pm = 180 + ugf_deg
if real(loop[0]) < 0
  let pm = pm - 360
end
echo "pm_deg = $&pm"
.endc

.end
