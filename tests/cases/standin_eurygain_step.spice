* ============================================================================
* standin_eurygain_step.spice
* Ideal channel with an offset, a servo and fast settle
* ============================================================================

* Parameters from the test wrapper: vos (V, input offset), vres (V, the
* servo's own offset at the output), tau_slow and tau_fast (s, servo time
* constant with fast clear and set). The output is 2^code vos highpassed by
* the servo plus vres, so a code step leaves a decaying tail.

.include "standin_register.spice"

* standin_vbp_drop (V under vdd), standin_idd (A from vdd) and
* standin_amp_cm (V, amp's common mode from vcm) set the bias state that the
* bench checks.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- register and code
xreg   rst_n sclk csn sdi qfast qovr1 qovr0 qovr_en qbus1 qbus0 qshort standin_register
bpins  pins   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
bcode  code   vss  v = v(qovr_en) > 0.5 ? 2*u(v(qovr1)-0.5) + u(v(qovr0)-0.5) : v(pins)
bfast  fast   vss  v = v(vdd,vss) * u(v(qfast)-0.5)

* ---------------------------------------------------------------- offset and servo, 1 F integrator
braw   raw    vss  v = pwr(2, v(code)) * {vos}
bsrv   vss    srv  i = (v(raw) - v(srv)) / (v(qfast) > 0.5 ? {tau_fast} : {tau_slow})
csrv   srv    vss  1

* ---------------------------------------------------------------- outputs
bdiff  diff   vss  v = v(raw) - v(srv) + {vres}
boutp  outp   vss  v = v(vcm) + 0.5*v(diff)
boutn  outn   vss  v = v(vcm) - 0.5*v(diff)
bamp   amp    vss  v = v(vcm) + {standin_amp_cm} + 0.5*v(diff)
bampn  amp_n  vss  v = v(vcm) + {standin_amp_cm} - 0.5*v(diff)

* ---------------------------------------------------------------- bias state that the bench checks
bvbp   vbp    vss  v = v(vdd) - {standin_vbp_drop}
idraw  vdd    vss  {standin_idd}

* ---------------------------------------------------------------- nodes and pins the bench leaves floating
rpins  pins   vss  1meg
rcode  code   vss  1meg
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
