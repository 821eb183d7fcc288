* ============================================================================
* ctrl_cosim.spice
* Event-driven test register for the tester bench
* ============================================================================
* Stands in for the kit-cell eurygain_ctrl in the tester bench only. Icarus
* runs ctrl_cosim.sv around the register's RTL, which tester.bench compiles
* into the run folder as ctrl_cosim.vvp. rst_n, sclk, csn and sdi are
* digital nodes from the frame table's vector source.

.subckt eurygain_ctrl rst_n sclk csn sdi gain0 gain1 sdo short sel_outp sel_outp_n sel_outn sel_outn_n
+ sel_vcm sel_vcm_n buf_en buf_en_n fast en1 en2 en4 lp1 lp2 lp3 trim0 trim1 trim2 vdd vss

* ---------------------------------------------------------------- gain pins
again  [gain1 gain0] [dgain1 dgain0] gainpins
.model gainpins adc_bridge in_low={vdd/2} in_high={vdd/2}

* ---------------------------------------------------------------- register
* The reset-high outputs arrive inverted from the wrapper (~), so the
* operating point before Icarus starts is the reset state at code 0.
alogic [rst_n sclk csn sdi dgain1 dgain0]
+      [dshort dselp ~dselpn dseln ~dselnn dselv ~dselvn dbuf ~dbufn dfast den1 den2 den4
+       dlp1 dlp2 dlp3 dtrim0 dtrim1 dtrim2] register
.model register d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]

* ---------------------------------------------------------------- outputs
* The register's outputs all change on rising csn, where tester.bench puts
* a breakpoint, so Icarus never runs ahead of a time step that ngspice may
* still reject. sdo is not read in this bench and holds its board load at vss.
* Each bridge ramps over its output's 10 to 90 % edge / 0.8, as the kit
* cells drive the channel's switch gates at ss, 1.62 V, -40 C
* (doc/notes/tester_event_register.md). The lowpass and trim edges are from
* the kit-cell register driving the bias cell alone at the same corner.
ashort [dshort]  [short]      edge250p
asp    [dselp]   [sel_outp]   edge30p
aspn   [dselpn]  [sel_outp_n] edge65p80p
asn    [dseln]   [sel_outn]   edge30p
asnn   [dselnn]  [sel_outn_n] edge65p80p
asv    [dselv]   [sel_vcm]    edge30p
asvn   [dselvn]  [sel_vcm_n]  edge65p80p
abuf   [dbuf]    [buf_en]     edge430p
abufn  [dbufn]   [buf_en_n]   edge680p
afast  [dfast]   [fast]       edge300p110p
aen1   [den1]    [en1]        edge360p
aen2   [den2]    [en2]        edge410p
aen4   [den4]    [en4]        edge1370p
alp1   [dlp1]    [lp1]        edge190p90p
alp2   [dlp2]    [lp2]        edge250p100p
alp3   [dlp3]    [lp3]        edge200p60p
atrim0 [dtrim0]  [trim0]      edge230p90p
atrim1 [dtrim1]  [trim1]      edge230p90p
atrim2 [dtrim2]  [trim2]      edge190p80p

.model edge30p      dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p   t_fall=30p
.model edge65p80p   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=65p   t_fall=80p
.model edge250p     dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=250p  t_fall=250p
.model edge300p110p dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p  t_fall=110p
.model edge360p     dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=360p  t_fall=360p
.model edge410p     dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=410p  t_fall=410p
.model edge430p     dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=430p  t_fall=430p
.model edge680p     dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=680p  t_fall=680p
.model edge1370p    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1370p t_fall=1370p
.model edge190p80p  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=190p  t_fall=80p
.model edge190p90p  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=190p  t_fall=90p
.model edge200p60p  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p  t_fall=60p
.model edge230p90p  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=230p  t_fall=90p
.model edge250p100p dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=250p  t_fall=100p

rsdo   sdo    vss    1meg

.ends eurygain_ctrl
