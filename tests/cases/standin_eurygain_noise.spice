* ============================================================================
* standin_eurygain_noise.spice
* Ideal channel with one noisy resistor at its input
* ============================================================================

* Parameters from the test wrapper: gain_k and r_noise (Ohm). No current
* flows in r_noise, so its whole thermal noise adds to v(inp,inn).

* standin_vbp_drop (V under vdd), standin_idd (A from vdd) and
* standin_amp_cm (V, amp's common mode from vcm) set the bias state that the
* benches check.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- code from the gain pins
bcode  code   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
rcode  code   vss  1meg

* ---------------------------------------------------------------- noisy input and noiseless gain
rnoise inp    innoise {r_noise}
bdiff  diff   vss  v = pwr(2, v(code)) * {gain_k} * v(innoise,inn)
boutp  outp   vss  v = v(vcm) + 0.5*v(diff)
boutn  outn   vss  v = v(vcm) - 0.5*v(diff)

* ---------------------------------------------------------------- bias state that the bench checks
bvbp   vbp    vss  v = v(vdd) - {standin_vbp_drop}
idraw  vdd    vss  {standin_idd}
bamp   amp    vss  v = v(vcm) + {standin_amp_cm}
bampn  amp_n  vss  v = v(vcm) + {standin_amp_cm}

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
