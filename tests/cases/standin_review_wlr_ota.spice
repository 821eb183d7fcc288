* ============================================================================
* standin_review_wlr_ota.spice
* Ideal slice with known g_m, slope, arm current and noise
* ============================================================================

* Global parameters set by the test: standin_gm (S) and standin_slope (1/V)
* give g_m = standin_gm (1 + standin_slope (cm - vcn)), where the bias
* stand-in puts vcn at vdd - 0.6 V. The well input sees the thermal noise
* of standin_white in series, and of standin_color across standin_cap,
* which adds a lowpass part. xwp carries standin_arm from the tail, which
* sits 0.2 V above the wells' common mode.

.subckt wlr_ota inp inn outp outn tail vcn vss

* ---------------------------------------------------------------- tail and W device
btail  tail   vss  v = 0.5*(v(inp) + v(inn)) + 0.2
bgate  gw     tail v = -(0.5 + sqrt(standin_arm/500u))
xwp    vss gw tail tail sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=0 as=0 pd=0 ps=0

* ---------------------------------------------------------------- input noise
rwhite inp    inx  {standin_white}
rcolor color  vss  {standin_color}
ccolor color  vss  {standin_cap}

* ---------------------------------------------------------------- antiphase outputs
bout   outp   vss  i = 70n - 0.5*standin_gm*(1 + standin_slope*(0.5*(v(inp) + v(inn)) - v(vcn)))*(v(inx) + v(color) - v(inn))
bouto  outn   vss  i = 70n + 0.5*standin_gm*(1 + standin_slope*(0.5*(v(inp) + v(inn)) - v(vcn)))*(v(inx) + v(color) - v(inn))

.ends wlr_ota
