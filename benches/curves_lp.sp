* curves_lp: gain against frequency at one lowpass setting, for the datasheet
* ============================================================================
* curves_lp.sp
* curves_ac.sp at one lowpass setting and trim code
* ============================================================================
* The register stands as the static levels of its outputs with lp and trim
* loaded, ahead of the kit-cell one that curves_ac.sp brings through
* board.spice.

.param lp   = 0
.param trim = 0
.include "ctrl_static.spice"
.include "curves_ac.sp"

vlpset   lpv    0    {lp}
rlpset   lpv    0    1meg
vtrimset trimv  0    {trim}
rtrimset trimv  0    1meg

* curves_ac.sp saves only its curve's vectors, so the check saves all again.
.control
save all
op
.include "static_check.inc"
.endc
.end
