* ============================================================================
* standin_eurygain_powerup.spice
* Ideal channel whose nodes follow vcm with set lags
* ============================================================================

* Parameters from the test wrapper: tau_cm and tau_srv (s), k_out (the
* differential output per volt of srv below vcm), off_diff, off_cm and
* off_amp (V, at outp - outn, the outputs' and amp's common mode). Each lag
* is a 1 F capacitor behind a resistor of tau ohms.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- lags behind vcm
evcm   vcmb   vss  vcm vss 1
rcm    vcmb   cm   {tau_cm}
ccm    cm     vss  1
rsrv   vcmb   srv  {tau_srv}
csrv   srv    vss  1

* ---------------------------------------------------------------- outputs and gain-stage nodes
bdiff  diff   vss  v = {k_out} * (v(vcmb) - v(srv)) + {off_diff}
boutp  outp   vss  v = v(vcm) + {off_cm} + 0.5*v(diff)
boutn  outn   vss  v = v(vcm) + {off_cm} - 0.5*v(diff)
bamp   amp    vss  v = v(cm) + {off_amp} + 0.5*v(diff)
bampn  amp_n  vss  v = v(cm) + {off_amp} - 0.5*v(diff)

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
