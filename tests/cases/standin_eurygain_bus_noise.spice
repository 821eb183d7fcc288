* ============================================================================
* standin_eurygain_bus_noise.spice
* Ideal channel with known noise on each output
* ============================================================================

* Parameters from the test wrapper: gain_k, r_noise, r_outp, r_outn (Ohm),
* vbp_drop and amp_cm (V). r_noise adds to v(inp,inn) as in the noise
* stand-in; r_outp and r_outn, each alone on its node, add their whole
* thermal noise to one output only.

.subckt eurygain vdd vss inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo

* ---------------------------------------------------------------- code from the gain pins
bcode  code   vss  v = u(v(gain0,vss) - 0.5*v(vdd,vss)) + 2*u(v(gain1,vss) - 0.5*v(vdd,vss))
rcode  code   vss  1meg

* ---------------------------------------------------------------- noisy input, noisy outputs, noiseless gain
rnoise inp    innoise {r_noise}
bdiff  diff   vss  v = pwr(2, v(code)) * {gain_k} * v(innoise,inn)
rnp    np     vss  {r_outp}
rnn    nn     vss  {r_outn}
boutp  outp   vss  v = v(vcm) + 0.5*v(diff) + v(np)
boutn  outn   vss  v = v(vcm) - 0.5*v(diff) + v(nn)

* ---------------------------------------------------------------- bias and gain-stage nodes the bench checks
bvbp   vbp    vss  v = v(vdd) - {vbp_drop}
bamp   amp    vss  v = v(vcm) + {amp_cm}
bampn  amp_n  vss  v = v(vcm) + {amp_cm}

* ---------------------------------------------------------------- pins the bench leaves floating
ratb   atb    vss  1meg
ribias ibias  vss  1meg
rsdo   sdo    vss  1meg

.ends eurygain
