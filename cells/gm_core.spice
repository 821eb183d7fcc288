* ============================================================================
* gm_core.spice
* G1, G2 and their tail array
* ============================================================================
* G1 is eight slices on one pair of inputs and one output, each on its own
* tail unit. G2 is one more slice in unity feedback on amp.

.include "wlr_ota.spice"
.include "gain_array.spice"

.subckt gm_core inp inn srv amp vbp en1 en2 en4 vcn vcp vdd vss

* ---------------------------------------------------------------- G1
xg1a inp inn amp t1 vcn vcp vdd vss wlr_ota
xg1b inp inn amp t2 vcn vcp vdd vss wlr_ota
xg1c inp inn amp t3 vcn vcp vdd vss wlr_ota
xg1d inp inn amp t4 vcn vcp vdd vss wlr_ota
xg1e inp inn amp t5 vcn vcp vdd vss wlr_ota
xg1f inp inn amp t6 vcn vcp vdd vss wlr_ota
xg1g inp inn amp t7 vcn vcp vdd vss wlr_ota
xg1h inp inn amp t8 vcn vcp vdd vss wlr_ota

* ---------------------------------------------------------------- G2
xg2  srv amp amp t9 vcn vcp vdd vss wlr_ota

* ---------------------------------------------------------------- tails
xarr vbp en1 en2 en4 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdd vss gain_array

* ---------------------------------------------------------------- wire loads
* Estimates for the drawn core: input and amp buses across nine slices.
cwinp inp vss 40f
cwinn inn vss 40f
cwamp amp vss 60f
cwsrv srv vss 15f

.ends gm_core
