* ============================================================================
* standin_tbuf_bias.spice
* Ideal bias cell for the test buffer benches
* ============================================================================

* vbp sits 0.9 V under vdd and the cell draws 5 uA from vdd, a live state
* for the operating-point check. ibuf is left to the buffer's own load.

.subckt bias ibias fast buf_en lp1 lp2 lp3 trim0 trim1 trim2 vbp vcn vcp itail3p itail3n itail4 itail5 iload5p iload5n ibuf vdd vss
bvbp   vbp    vss  v = v(vdd) - 0.9
bvcn   vcn    vss  v = v(vdd) - 0.6
bvcp   vcp    vss  v = v(vdd) - 0.6
idraw  vdd    vss  5u
ribias ibias  vss  1meg
.ends bias
