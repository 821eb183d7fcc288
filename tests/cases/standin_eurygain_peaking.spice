* ============================================================================
* standin_eurygain_peaking.spice
* Ideal channel with a resonant section at amp and at the outputs
* ============================================================================

* Parameters from the test wrapper: f_high, f_amp, q_amp, f_out, q_out (Hz).
* Each section is a unity-gain Sallen-Key lowpass with 1 kOhm resistors, so
* C1 = 2Q/(w0 R) and C2 = 1/(2Q w0 R).

* standin_vbp_drop (V under vdd), standin_idd (A from vdd) and
* standin_amp_cm (V, amp's common mode from vcm) set the bias state that the
* benches check.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- code from the gain pins
bcode  code   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
rcode  code   vss  1meg

* ---------------------------------------------------------------- gain and first-order highpass
bgain  gained vss  v = pwr(2, v(code,vss)) * v(inp,inn)
chigh  gained high 1
rhigh  high   vss  {1/(6.283185307179586*f_high)}
ehigh  band   vss  high vss 1

* ---------------------------------------------------------------- section at amp and amp_n
ra1    band   amid 1k
ra2    amid   apos 1k
ca1    amid   afb  {2*q_amp/(6.283185307179586*f_amp*1000)}
ca2    apos   vss  {1/(2*q_amp*6.283185307179586*f_amp*1000)}
eafb   afb    vss  apos vss 1
bamp   amp    vss  v = v(vcm) + {standin_amp_cm} + 0.5*v(apos)
bampn  amp_n  vss  v = v(vcm) + {standin_amp_cm} - 0.5*v(apos)

* ---------------------------------------------------------------- section at outp and outn
ro1    band   omid 1k
ro2    omid   opos 1k
co1    omid   ofb  {2*q_out/(6.283185307179586*f_out*1000)}
co2    opos   vss  {1/(2*q_out*6.283185307179586*f_out*1000)}
eofb   ofb    vss  opos vss 1
boutp  outp   vss  v = v(vcm) + 0.5*v(opos)
boutn  outn   vss  v = v(vcm) - 0.5*v(opos)

* ---------------------------------------------------------------- bias state that the bench checks
bvbp   vbp    vss  v = v(vdd) - {standin_vbp_drop}
idraw  vdd    vss  {standin_idd}

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
