* ============================================================================
* gain_stage.spice
* Core, common-mode loop, G5 and the lowpass followers
* ============================================================================
* sense_p and sense_n are cm_sense's wells. The top level ties them to amp
* and amp_n, and the common-mode loop bench opens the loop there.

.include "gm_core.spice"
.include "cm_sense.spice"
.include "follower.spice"

.subckt gain_stage g1p g1n amp amp_n sense_p sense_n outp outn srv vcm vbp vcp vcn en1 en2 en4
+ itail3p itail3n itail5 vdd vss

* ---------------------------------------------------------------- G1, G2 and the common-mode loop
xcore g1p g1n amp amp_n vbp vcp vcn en1 en2 en4 vdd vss gm_core
xcm   sense_p sense_n amp amp_n vcm vbp vcp vcn vdd vss cm_sense

* ---------------------------------------------------------------- servo correction
* G5 turns srv - vcm into a differential current, crossed for negative
* feedback. Its load fingers come from the bias cell.
xg5   srv  vcm amp_n amp itail5 vcn vss wlr_ota

* ---------------------------------------------------------------- lowpass followers
xg3p  amp   outp itail3p vcn vcp vdd vss follower
xg3n  amp_n outn itail3n vcn vcp vdd vss follower

* ---------------------------------------------------------------- capacitors
* C_A and C_F with G2's and G3's g_m put two poles near 15 kHz, and centre
* the lowpass edge between the slow and fast corners. cm_sense's Miller
* capacitors load amp and amp_n by 1 pF each in differential mode and the
* drawn core's wiring by about 0.2 pF, so C_A only tops them up; it is sized
* with gm_core extracted.
xcap  amp   vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5                     $ C_A, 0.22 pF; the drawn core adds about 0.2 pF
xcan  amp_n vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5                     $ C_A
xcfp  outp  vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5                        $ C_F, about 3 pF, with the 1 pF pin load
xcfn  outn  vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5                        $ C_F

* ---------------------------------------------------------------- wire loads
cwamp  amp   vss 80f
cwampn amp_n vss 80f
cwoutp outp  vss 60f
cwoutn outn  vss 60f

.ends gain_stage
