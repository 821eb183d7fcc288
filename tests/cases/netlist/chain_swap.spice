* ============================================================================
* chain_swap.spice
* Stand-in chain of the netlist assembler's tests
* ============================================================================

.subckt chain a b
r9     a b 5k                                   $ no stage, no kit cell
.ends chain
