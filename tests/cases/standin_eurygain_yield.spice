* ============================================================================
* standin_eurygain_yield.spice
* Ideal channel with set gain error and offsets per code
* ============================================================================

* Parameters from the test wrapper: err_db0 to err_db3 (dB), offp_mv0 to
* offp_mv3 and offn_mv0 to offn_mv3 (mV, outp and outn against vcm) and
* broken_code.

* standin_vbp_drop (V under vdd), standin_idd (A from vdd) and
* standin_amp_cm (V, amp's common mode from vcm) set the bias state that the
* benches check.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- code from the gain pins
bcode  code   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
rcode  code   vss  1meg

* ---------------------------------------------------------------- error and offsets of the present code
berr   err    vss  v = v(code) < 0.5 ? {err_db0} : v(code) < 1.5 ? {err_db1} : v(code) < 2.5 ? {err_db2} : {err_db3}
rerr   err    vss  1meg
boffp  offp   vss  v = v(code) < 0.5 ? {offp_mv0} : v(code) < 1.5 ? {offp_mv1} : v(code) < 2.5 ? {offp_mv2} : {offp_mv3}
roffp  offp   vss  1meg
boffn  offn   vss  v = v(code) < 0.5 ? {offn_mv0} : v(code) < 1.5 ? {offn_mv1} : v(code) < 2.5 ? {offn_mv2} : {offn_mv3}
roffn  offn   vss  1meg

* ---------------------------------------------------------------- outputs
bdiff  diff   vss  v = pwr(2, v(code)) * pwr(10, v(err)/20) * v(inp,inn)
boutp  outp   vss  v = v(vcm) + 1m*v(offp) + 0.5*v(diff)
boutn  outn   vss  v = v(vcm) + 1m*v(offn) - 0.5*v(diff)

* The square root has no real value at broken_code, so the operating point
* fails at that code alone.
bguard guard  vss  v = sqrt(abs(v(code) - {broken_code}) - 0.5)
rguard guard  vss  1meg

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
