* ============================================================================
* inner.spice
* Cells of the netlist assembler's tests
* ============================================================================

.subckt stage a b
r1     a b 1k                                   $ project copy, replaced
.ends stage

.subckt chain a b
x1     a mid stage
x2     mid b stage
x3     b 0 0 0 0 sky130_fd_sc_hd__conb_1_stub
.ends chain
