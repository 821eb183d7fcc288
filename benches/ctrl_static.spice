* ============================================================================
* ctrl_static.spice
* Test register as the static levels of its outputs
* ============================================================================
* Stands in for the kit-cell eurygain_ctrl where the register does not act
* during the run: the tester's direct ac and the lowpass-setting ac. The
* register holds the deck's parameters lp (0 to 3) and trim (-4 to 3) in
* its lowpass fields and zero elsewhere, so the gain follows gain0 and gain1. The sources hold no
* transistor and draw no mismatch, so the analog devices draw the same
* sample as with the register at transistor level or in d_cosim.

.subckt eurygain_ctrl rst_n sclk csn sdi gain0 gain1 sdo short sel_outp sel_outp_n sel_outn sel_outn_n
+ sel_vcm sel_vcm_n buf_en buf_en_n fast en1 en2 en4 lp1 lp2 lp3 trim0 trim1 trim2 vdd vss

* ---------------------------------------------------------------- gain decode
* Logistic steps 20 mV wide rather than u(): a step's jump stops dynamic
* gmin stepping in a transient's operating point. At the pins' rail levels
* each step is exact to far below a microvolt.
ben1   en1        vss    v = {vdd} / (1 + exp(({vdd/2} - v(gain0, vss) - v(gain1, vss)) / 0.02))
ben2   en2        vss    v = {vdd} / (1 + exp(({vdd/2} - v(gain1, vss)) / 0.02))
ben4   en4        vss    v = {vdd} / (1 + exp(({1.5*vdd} - v(gain0, vss) - v(gain1, vss)) / 0.02))

* ---------------------------------------------------------------- lowpass setting, thermometer
vlp1   lp1        vss    {(lp >= 1) ? vdd : 0}
vlp2   lp2        vss    {(lp >= 2) ? vdd : 0}
vlp3   lp3        vss    {(lp >= 3) ? vdd : 0}

* ---------------------------------------------------------------- trim field, 3 bits two's complement
vtrim2 trim2      vss    {(trim < 0) ? vdd : 0}
vtrim1 trim1      vss    {(trim == 2 || trim == 3 || trim == -2 || trim == -1) ? vdd : 0}
vtrim0 trim0      vss    {(trim == 1 || trim == 3 || trim == -1 || trim == -3) ? vdd : 0}

* ---------------------------------------------------------------- reset levels elsewhere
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
