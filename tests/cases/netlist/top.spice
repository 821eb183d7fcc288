* ============================================================================
* top.spice
* Board of the netlist assembler's tests
* ============================================================================

.include "inner.spice"
vsup   vdd 0 1.8
xdut   vdd out chain
