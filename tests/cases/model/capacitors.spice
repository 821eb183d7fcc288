* ============================================================================
* capacitors.spice
* Capacitor walk case: nested cells, coupling and a measured block
* ============================================================================

.subckt inner a b vss
cwa   a     vss   100f
cwab  a     b     10f
cwb   b     vss   100f
xmim  a     vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends inner

.subckt sense amp amp_n mid vss
xmp   amp   mid   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmn   amp_n mid   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends sense

.subckt top out out_n vss
xi    amp amp_n vss inner
xs    amp amp_n cmi vss sense
camp  amp   vss   50f
campn amp_n vss   50f
cout  out   vss   1p
.ends top

xdut  outp outn 0 top
cload outp  0     1p
cl2   outn  0     1p
