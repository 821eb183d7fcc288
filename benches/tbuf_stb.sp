* tbuf_stb: test buffer loop gain into 20 pF and 1 MOhm, schematic, every bus source and level
* ============================================================================
* tbuf_stb.sp
* Test buffer phase margin over bus sources and levels
* ============================================================================
* The deck holds tbuf, the bias cell and gain_array and no extracted cell, so
* its figures are the schematic's.

.include "../cells/tbuf.spice"
.include "../cells/bias.spice"
.include "../cells/gain_array.spice"

* bus is the register's bus_sel code (1 outp, 2 outn, 3 vcm), and shift
* moves outp up and outn down from vcm, and with bus 3 vcm itself, as the
* tester moves it for the buffer's calibration. The control section sweeps
* both.
.param bus   = 1
.param shift = 0

* ---------------------------------------------------------------- supply and selects

vsup     vdd        0 {vdd}

vselp    sel_outp   0 {bus == 1 ? vdd : 0}
vselpn   sel_outp_n 0 {bus == 1 ? 0 : vdd}
vseln    sel_outn   0 {bus == 2 ? vdd : 0}
vselnn   sel_outn_n 0 {bus == 2 ? 0 : vdd}
vselv    sel_vcm    0 {bus == 3 ? vdd : 0}
vselvn   sel_vcm_n  0 {bus == 3 ? 0 : vdd}
ven      buf_en     0 {bus != 0 ? vdd : 0}
venn     buf_en_n   0 {bus != 0 ? 0 : vdd}

* ---------------------------------------------------------------- buffer bias from the bias cell

* ibias as on the board. The bias cell's tails go to hold, as in the model
* bench's block runs. gain_array at code 3 loads vbp and vcp as in the
* channel, because its off pull-ups leak into vbp through the on gate
* switches and move ibuf with it by about a fifth at ff_hot.
bibias   ibias      0 i = 100n*(temper+273.15)/300.15
cibias   ibias      0 2p
vhold    hold       0 {vdd-0.6}
vfast    fast       0 0

xbias    ibias fast buf_en 0 0 0 0 0 0 vbp vcn vcp hold hold hold hold hold hold ibuf vdd 0 bias
xarray   vbp vcp vdd vdd vdd hold hold hold hold hold hold hold hold hold hold hold vdd 0 gain_array

* ---------------------------------------------------------------- sources through the channel's impedances

* Only the selected source carries the ac signal.
voutp    outp_src   0 {vdd - 0.6 + shift} ac {bus == 1 ? 1 : 0}
routp    outp_src   outp 600k
coutp    outp       0    4p

voutn    outn_src   0 {vdd - 0.6 - shift} ac {bus == 2 ? 1 : 0}
routn    outn_src   outn 600k
coutn    outn       0    4p

vvcm     vcm_src    0 {vdd - 0.6 + (bus == 3 ? shift : 0)} ac {bus == 3 ? 1 : 0}
rvcm     vcm_src    vcm  10k
cvcm     vcm        0    1p

* ---------------------------------------------------------------- device and load

xdut outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd 0 tbuf

rload    atb        0 1Meg
cload    atb        0 20p

* ---------------------------------------------------------------- loop gain and closed-loop response

* ac solves its own operating point at each case, and keepopinfo leaves it
* for the check.
.option keepopinfo

* The buffer's feedback is a plain wire from atb to its inverting input, so
* the follower response H from the internal input x gives T = H/(1 - H).
* The closed-loop gain is taken from the selected pin, which is the sum of
* the three pins because the other two carry no ac signal. The sweep's first
* point, 1 mHz, stands for DC. Each case prints its figures under its own
* tag, and pm_deg and gain_1k_less_dc_db are the worst of the nine: the
* least margin and the largest departure, with its sign.
.control
set num_threads=1
set op_vbp = vbp
set op_idd_min_ua = 2.5
set op_idd_max_ua = 15

set tags = ( outp_m100 outp_0 outp_p100 outn_m100 outn_0 outn_p100 vcm_m100 vcm_0 vcm_p100 )
set case = 1
set done = 0
set worst_pm = 1e9
set worst_gain = 0

foreach bus 1 2 3
  foreach shift -0.1 0 0.1
    set tag = $tags[$case]
    alterparam bus = $bus
    alterparam shift = $shift
    reset
    save v(atb) v(xdut.x) v(outp) v(outn) v(vcm) v(vdd) v(vbp) vsup#branch
    ac dec 50 1m 100Meg
    setplot previous
    .include "op_check.inc"
    setplot next

    let follow    = v(atb)/v(xdut.x)
    let loop      = follow/(1 - follow)
    let loop_mag  = mag(loop)
    let loop_db   = db(loop)
    let loop_deg  = 180/pi*cph(loop)

    meas ac ugf_hz_$tag   when loop_mag=1 fall=1
    meas ac a_1k_db_$tag  find loop_db at=1k
    meas ac ugf_deg_$tag  find loop_deg at=ugf_hz_$tag

    * A loop that is positive at DC has no margin, however its phase wraps.
    let pm = 180 + ugf_deg_$tag
    if real(loop[0]) < 0
      let pm = pm - 360
    end

    let closed     = v(atb)/(v(outp) + v(outn) + v(vcm))
    let closed_db  = db(closed)
    let closed_rel = mag(closed)/mag(closed[0])

    meas ac closed_1k_db_$tag find closed_db at=1k
    meas ac bw_hz_$tag        when closed_rel=0.7071067811865476 fall=1
    let gain = closed_1k_db_$tag - closed_db[0]

    * ---------------------------------------------------------------- this case and the worst so far
    * A failed measure leaves pm or gain undefined in this case's plot, so
    * the case is counted only when both read back.
    set pm_now = none
    set gain_now = none
    let count = length(pm) + length(gain)
    set pm_now = $&pm
    set gain_now = $&gain
    if $&count = 2
      echo "pm_deg_$tag = $pm_now"
      echo "gain_1k_less_dc_db_$tag = $gain_now"
      let done_now = $done + 1
      set done = $&done_now
      if pm < $worst_pm
        set worst_pm = $pm_now
      end
      if abs(gain) > abs($worst_gain)
        set worst_gain = $gain_now
      end
    end

    let next = $case + 1
    set case = $&next
  end
end

* ---------------------------------------------------------------- worst of the sweep
echo "cases = $done"
if $done = 9
  echo "pm_deg = $worst_pm"
  echo "gain_1k_less_dc_db = $worst_gain"
else
  echo "error: tbuf_stb: $done of 9 cases gave a margin and a gain"
end
.endc

.end
