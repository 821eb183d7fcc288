* ============================================================================
* standin_tbuf_noise.spice
* Ideal follower with known noise in each input path
* ============================================================================

* Parameters from the test wrapper: r_outp and r_outn (Ohm) in series with
* the outp and outn pins, follow_gain, follow_off (V) and r_bias (Ohm) on
* the bias pin. No current flows in the series resistors, so their whole
* thermal noise reaches the follower.

.subckt tbuf outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd vss

* ---------------------------------------------------------------- noisy inputs and source mux
rnp    outp   pn     {r_outp}
rnn    outn   nn     {r_outn}
bmux   x      vss    v = (v(pn)*v(sel_outp)*v(vdd,sel_outp_n)
+                       + v(nn)*v(sel_outn)*v(vdd,sel_outn_n)
+                       + v(vcm)*v(sel_vcm)*v(vdd,sel_vcm_n))/(v(vdd)*v(vdd))

* ---------------------------------------------------------------- output, on with buf_en high and buf_en_n low
bout   atb    vss    v = ({follow_gain}*v(x) + {follow_off})*v(buf_en)*v(vdd,buf_en_n)/(v(vdd)*v(vdd))

* ---------------------------------------------------------------- bias pin
ribuf  ibuf   vss    {r_bias}

.ends tbuf
