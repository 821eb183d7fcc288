* ============================================================================
* standin_tbuf_array.spice
* Tail and load array reduced to its leak into vbp
* ============================================================================

.subckt gain_array vbp vcp en1 en2 en4 t1 t2 t3 t4 t5 t6 t7 t8 t9 amp amp_n vdd vss
rleak  vdd    vbp  1g
.ends gain_array
