* ============================================================================
* ctrl_reset.spice
* Test register held in reset, as its output levels
* ============================================================================
* Stands in for the kit-cell eurygain_ctrl in the tester's direct run only,
* whose deck holds rst_n low. The register then holds zero, so its outputs
* are the gain decode of gain0 and gain1 and the reset levels. The sources
* hold no transistor and draw no mismatch, so the analog devices draw the
* same sample as in the test-mode run.

.subckt eurygain_ctrl rst_n sclk csn sdi gain0 gain1 sdo short sel_outp sel_outp_n sel_outn sel_outn_n
+ sel_vcm sel_vcm_n buf_en buf_en_n fast en1 en2 en4 vdd vss

* ---------------------------------------------------------------- gain decode
ben1   en1        vss    v = {vdd} * u(v(gain0, vss) + v(gain1, vss) - {vdd/2})
ben2   en2        vss    v = {vdd} * u(v(gain1, vss) - {vdd/2})
ben4   en4        vss    v = {vdd} * u(v(gain0, vss) - {vdd/2}) * u(v(gain1, vss) - {vdd/2})

* ---------------------------------------------------------------- reset levels
vsdo   sdo        vss    0
vshort short      vss    0
vfast  fast       vss    0
vselp  sel_outp   vss    0
vselpn sel_outp_n vss    {vdd}
vseln  sel_outn   vss    0
vselnn sel_outn_n vss    {vdd}
vselv  sel_vcm    vss    0
vselvn sel_vcm_n  vss    {vdd}
vbuf   buf_en     vss    0
vbufn  buf_en_n   vss    {vdd}

.ends eurygain_ctrl
