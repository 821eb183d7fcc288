* ============================================================================
* board.spice
* Supplies, references and loads around the channel
* ============================================================================

.include "../cells/eurygain.spice"

* ---------------------------------------------------------------- supply and references
* vcm and ibias follow v(vdd), so a deck that sets rampup = 1 powers the
* whole board up from 0 V in 10 us. At DC they sit at vdd - 0.6 V and 100 nA PTAT.
* A deck that sets vcm_shift moves vcm and the input common mode by that much
* from vcm_shift_at on, over 10 us; the tester calibrates its buffer so.
.param rampup       = 0
.param vcm_shift    = 0
.param vcm_shift_at = 0
vsup   vdd    0      dc {vdd} pwl(0 {vdd*(1-rampup)} 10u {vdd})
bref   vcmsrc 0      v = v(vdd) * ({vdd}-0.6) / {vdd} + {vcm_shift} * min(max((time - {vcm_shift_at}) / 1e-5, 0), 1)
rvcm   vcmsrc vcm    10k
bibias ibias  0      i = 100n * (temper+273.15)/300.15 * v(vdd) / {vdd}
cibias ibias  0      2p

* ---------------------------------------------------------------- loads
cloadp outp   0      1p
cloadn outn   0      1p
catb   atb    0      20p
ratb   atb    0      1meg
csdo   sdo    0      5p

* ---------------------------------------------------------------- channel
xdut   vdd 0 inp inn vcm ibias gain0 gain1 outp outn atb rst_n sclk csn sdi sdo eurygain
