* ============================================================================
* standin_leak_core.spice
* Core as set currents into vbp and vcp
* ============================================================================

* Parameters from the test wrapper, in A: core_vbp0 and core_vbp3 into vbp
* at codes 0 and 3, core_vcp0 and core_vcp3 into vcp.

.subckt gm_core g1p g1n amp amp_n vbp vcp vcn en1 en2 en4 vdd vss
bvbp   vdd    vbp    i = {core_vbp0} + ({core_vbp3} - {core_vbp0}) * v(en4,vss)/v(vdd,vss)
bvcp   vdd    vcp    i = {core_vcp0} + ({core_vcp3} - {core_vcp0}) * v(en1,vss)/v(vdd,vss)
rvcn   vcn    vss    1g
.ends gm_core
