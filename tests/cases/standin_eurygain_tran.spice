* ============================================================================
* standin_eurygain_tran.spice
* Ideal channel with register, distortion and test bus
* ============================================================================

* Parameters from the test wrapper: gain_k, c2 (1/V, second-order term of the
* differential output), m2 (1/V, common mode of amp and amp_n against the
* square of the output), atb_ratio and out_share (share of the differential
* output at outp).

.include "standin_register.spice"

* standin_vbp_drop (V under vdd), standin_idd (A from vdd) and
* standin_amp_cm (V, amp's common mode from vcm) set the bias state that the
* bench checks.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- register and code
xreg   rst_n sclk csn sdi qfast qovr1 qovr0 qovr_en qbus1 qbus0 qshort standin_register
bpins  pins   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
bcode  code   vss  v = v(qovr_en) > 0.5 ? 2*u(v(qovr1)-0.5) + u(v(qovr0)-0.5) : v(pins)
bbus   bus    vss  v = 2*u(v(qbus1)-0.5) + u(v(qbus0)-0.5)
bfast  fast   vss  v = v(vdd,vss) * u(v(qfast)-0.5)
ben4   en4    vss  v = v(vdd,vss) * u(v(code)-2.5)
bbufen buf_en vss  v = v(vdd,vss) * u(v(bus)-0.5)

* ---------------------------------------------------------------- differential output and gain-stage common mode
bgain  y      vss  v = pwr(2, v(code)) * {gain_k} * v(inp,inn)
bdiff  diff   vss  v = v(y) + {c2} * v(y) * v(y)
boutp  outp   vss  v = v(vcm) + {out_share} * v(diff)
boutn  outn   vss  v = v(vcm) - (1 - {out_share}) * v(diff)
bamp   amp    vss  v = v(vcm) + {standin_amp_cm} + {m2} * v(y) * v(y) + 0.5 * v(y)
bampn  amp_n  vss  v = v(vcm) + {standin_amp_cm} + {m2} * v(y) * v(y) - 0.5 * v(y)

* ---------------------------------------------------------------- test bus: off, outp, outn, vcm
batb   atb    vss  v = v(bus) < 0.5 ? 0 : v(bus) < 1.5 ? v(vcm) + {atb_ratio}*v(outp,vcm)
+                    : v(bus) < 2.5 ? v(vcm) + {atb_ratio}*v(outn,vcm) : v(vcm)

* ---------------------------------------------------------------- bias state that the bench checks
bvbp   vbp    vss  v = v(vdd) - {standin_vbp_drop}
idraw  vdd    vss  {standin_idd}

* ---------------------------------------------------------------- nodes and pins the bench leaves floating
rpins  pins   vss  1meg
rcode  code   vss  1meg
rbus   bus    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
