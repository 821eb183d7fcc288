# ============================================================================
# tie_padding.tcl
# One site either side of every tie cell
# ============================================================================

# conb_1 placed against some cells breaks the kit's npc.2 spacing rule. The
# padding holds for every later legalisation in the same session.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
