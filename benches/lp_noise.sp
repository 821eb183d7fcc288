* lp_noise: input-referred noise at code 3 at one lowpass setting
* ============================================================================
* lp_noise.sp
* noise.sp at one lowpass setting and trim code
* ============================================================================
* The register stands as the static levels of its outputs with lp and trim
* loaded, ahead of the kit-cell one that noise.sp brings through board.spice.

.param lp   = 1
.param trim = 0
.include "ctrl_static.spice"
.include "noise.sp"

vlpset   lpv    0    {lp}
rlpset   lpv    0    1meg
vtrimset trimv  0    {trim}
rtrimset trimv  0    1meg

.control
op
.include "static_check.inc"
.endc
.end
