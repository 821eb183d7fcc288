* ============================================================================
* standin_eurygain_band.spice
* Ideal channel with set gain, band edges and offsets
* ============================================================================

* Parameters from the test wrapper: gain_k, f_high, f_low, f_amp (Hz, the
* lowpass edge at amp - amp_n), off_diff and off_cm (V, DC offsets of the
* outputs).

* standin_vbp_drop (V under vdd), standin_idd (A from vdd) and
* standin_amp_cm (V, amp's common mode from vcm) set the bias state that the
* benches check.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- code from the gain pins
bcode  code   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
rcode  code   vss  1meg

* ---------------------------------------------------------------- gain, 2^code times gain_k
bgain  gained vss  v = pwr(2, v(code,vss)) * {gain_k} * v(inp,inn)

* ---------------------------------------------------------------- first-order highpass
chigh  gained high 1
rhigh  high   vss  {1/(6.283185307179586*f_high)}
ehigh  bufhi  vss  high vss 1

* ---------------------------------------------------------------- first-order lowpass at the outputs
rlow   bufhi  low  {1/(6.283185307179586*f_low)}
clow   low    vss  1
boutp  outp   vss  v = v(vcm) + {off_cm} + 0.5*({off_diff} + v(low))
boutn  outn   vss  v = v(vcm) + {off_cm} - 0.5*({off_diff} + v(low))

* ---------------------------------------------------------------- first-order lowpass at the gain-stage nodes
ramp   bufhi  lowamp {1/(6.283185307179586*f_amp)}
camp   lowamp vss  1
bamp   amp    vss  v = v(vcm) + {standin_amp_cm} + 0.5*v(lowamp)
bampn  amp_n  vss  v = v(vcm) + {standin_amp_cm} - 0.5*v(lowamp)

* ---------------------------------------------------------------- bias state that the bench checks
bvbp   vbp    vss  v = v(vdd) - {standin_vbp_drop}
idraw  vdd    vss  {standin_idd}

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
