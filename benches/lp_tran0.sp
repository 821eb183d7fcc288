* lp_tran0: distortion and gain at code 0 at one lowpass setting
* ============================================================================
* lp_tran0.sp
* tran0.sp at one lowpass setting and trim code
* ============================================================================
* The register stands as the static levels of its outputs with lp and trim
* loaded, ahead of the kit-cell one that tran0.sp brings through board.spice.

.param lp   = 1
.param trim = 0
.include "ctrl_static.spice"
.include "tran0.sp"

* KLU, which tran0.sp asks for, failed every stepping method of this deck's
* operating point with the register's sources in place; Sparse solves it.
.option sparse

vlpset   lpv    0    {lp}
rlpset   lpv    0    1meg
vtrimset trimv  0    {trim}
rtrimset trimv  0    1meg

.control
op
.include "static_check.inc"
.endc
.end
