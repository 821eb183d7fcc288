* ============================================================================
* board.spice
* Supplies, references and loads around the channel
* ============================================================================

.include "../cells/eurygain.spice"

* ---------------------------------------------------------------- supply and references
vsup   vdd    0     {vdd}
vref   vcmsrc 0     {vdd-0.6}
rvcm   vcmsrc vcm   10k
bibias ibias  0     i='100n*(temper+273.15)/300.15'
cibias ibias  0     2p

* ---------------------------------------------------------------- loads
cload  out    0     1p
catb   atb    0     20p
ratb   atb    0     1meg
csdo   sdo    0     5p

* ---------------------------------------------------------------- channel
xdut   vdd 0 inp inn vcm ibias gain0 gain1 out atb rst_n sclk csn sdi sdo eurygain
