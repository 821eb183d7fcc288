* ============================================================================
* standin_tbuf_leak.spice
* Off buffer as a resistor to a tap of vdd
* ============================================================================

* Parameters from the test wrapper: leak_r (Ohm) and leak_tap, the tap's
* share of vdd. Any select or enable left on adds 1 kOhm in parallel.

.subckt tbuf outp outn vcm sel_outp sel_outp_n sel_outn sel_outn_n sel_vcm sel_vcm_n buf_en buf_en_n ibuf atb vdd vss

etap   tap    vss    vdd vss {leak_tap}
bleak  atb    tap    i = v(atb,tap)*(1/leak_r + (v(sel_outp) + v(vdd,sel_outp_n)
+                        + v(sel_outn) + v(vdd,sel_outn_n) + v(sel_vcm) + v(vdd,sel_vcm_n)
+                        + v(buf_en) + v(vdd,buf_en_n))/(1k*v(vdd)))

* ---------------------------------------------------------------- bias pin, open in the bench
ribuf  ibuf   vss    1meg

.ends tbuf
