* tbuf_stb: test buffer loop gain and closed-loop response into 20 pF and 1 MOhm
* ============================================================================
* tbuf_stb.sp
* Test buffer phase margin and follower bandwidth
* ============================================================================

.include "../cells/tbuf.spice"

* bus is the register's bus_sel code (1 outp, 2 outn, 3 vcm), and shift
* moves outp up and outn down from vcm.
.param bus   = 1
.param shift = 0

* ---------------------------------------------------------------- supply, bias and selects

vsupply  vdd        0 {vdd}

* PTAT buffer bias, pushed into the ibuf pin as the bias block's pFET mirror does
bibuf    vdd        ibuf i = 200n*(temper+273.15)/300.15

vselp    sel_outp   0 {bus == 1 ? vdd : 0}
vselpn   sel_outp_n 0 {bus == 1 ? 0 : vdd}
vseln    sel_outn   0 {bus == 2 ? vdd : 0}
vselnn   sel_outn_n 0 {bus == 2 ? 0 : vdd}
vselv    sel_vcm    0 {bus == 3 ? vdd : 0}
vselvn   sel_vcm_n  0 {bus == 3 ? 0 : vdd}
ven      buf_en     0 {bus != 0 ? vdd : 0}
venn     buf_en_n   0 {bus != 0 ? 0 : vdd}

* ---------------------------------------------------------------- sources through the channel's impedances

* Only the selected source carries the ac signal.
voutp    outp_src   0 {vdd - 0.6 + shift} ac {bus == 1 ? 1 : 0}
routp    outp_src   outp 600k
coutp    outp       0    4p

voutn    outn_src   0 {vdd - 0.6 - shift} ac {bus == 2 ? 1 : 0}
routn    outn_src   outn 600k
coutn    outn       0    4p

vvcm     vcm_src    0 {vdd - 0.6} ac {bus == 3 ? 1 : 0}
rvcm     vcm_src    vcm  10k
cvcm     vcm        0    1p

* ---------------------------------------------------------------- device and load

xdut outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd 0 tbuf

rload    atb        0 1Meg
cload    atb        0 20p

* ---------------------------------------------------------------- loop gain and closed-loop response

* The buffer's feedback is a plain wire from atb to its inverting input, so
* the follower response H from the internal input x gives T = H/(1 - H).
* The closed-loop gain is taken from the selected pin, which is the sum of
* the three pins because the other two carry no ac signal. The sweep's first
* point, 1 mHz, stands for DC.
.control
set num_threads=1
save v(atb) v(xdut.x) v(outp) v(outn) v(vcm)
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

let closed     = v(atb)/(v(outp) + v(outn) + v(vcm))
let closed_db  = db(closed)
let closed_rel = mag(closed)/mag(closed[0])

meas ac closed_1k_db find closed_db at=1k
meas ac bw_hz        when closed_rel=0.7071067811865476 fall=1

let gain_1k_less_dc_db = closed_1k_db - closed_db[0]
echo "gain_1k_less_dc_db = $&gain_1k_less_dc_db"
.endc

.end
