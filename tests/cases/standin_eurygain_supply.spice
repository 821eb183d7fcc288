* ============================================================================
* standin_eurygain_supply.spice
* Ideal channel drawing a set current from the supply
* ============================================================================

* standin_vbp_drop (V under vdd), standin_idd (A from vdd) and
* standin_amp_cm (V, amp's common mode from vcm) set the bias state that the
* bench checks.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- outputs at vcm
boutp  outp   vss  v = v(vcm) + 0.5*v(inp,inn)
boutn  outn   vss  v = v(vcm) - 0.5*v(inp,inn)

* ---------------------------------------------------------------- gain-stage nodes at vcm
bamp   amp    vss  v = v(vcm) + {standin_amp_cm}
bampn  amp_n  vss  v = v(vcm) + {standin_amp_cm}

* ---------------------------------------------------------------- bias state that the bench checks
bvbp   vbp    vss  v = v(vdd) - {standin_vbp_drop}
idraw  vdd    vss  {standin_idd}

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
