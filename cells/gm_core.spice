* ============================================================================
* gm_core.spice
* G1, G2 and their tail and load array
* ============================================================================
* G1 is eight slices from the input wells into amp and amp_n, each on its own
* tail unit. G2 is one more slice with its wells on amp_n and amp, crossed so
* that it loads the pair in unity feedback.

.include "wlr_ota.spice"
.include "gain_array.spice"

.subckt gm_core g1p g1n amp amp_n vbp vcp vcn en1 en2 en4 vdd vss

* ---------------------------------------------------------------- G1
xg1a g1p   g1n amp amp_n t1 vcn vss wlr_ota
xg1b g1p   g1n amp amp_n t2 vcn vss wlr_ota
xg1c g1p   g1n amp amp_n t3 vcn vss wlr_ota
xg1d g1p   g1n amp amp_n t4 vcn vss wlr_ota
xg1e g1p   g1n amp amp_n t5 vcn vss wlr_ota
xg1f g1p   g1n amp amp_n t6 vcn vss wlr_ota
xg1g g1p   g1n amp amp_n t7 vcn vss wlr_ota
xg1h g1p   g1n amp amp_n t8 vcn vss wlr_ota

* ---------------------------------------------------------------- G2
xg2  amp_n amp amp amp_n t9 vcn vss wlr_ota

* ---------------------------------------------------------------- tails and loads
xarr vbp vcp en1 en2 en4 t1 t2 t3 t4 t5 t6 t7 t8 t9 amp amp_n vdd vss gain_array

.ends gm_core
