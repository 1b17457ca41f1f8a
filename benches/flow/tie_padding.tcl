# ============================================================================
# tie_padding.tcl  keep tie cells one site clear of neighbours
# ============================================================================

# conb_1 abutting some cells breaks npc.2 in the GDS, which routing DRC can't
# see. Every stage that legalises runs in its own session, so each one sets
# the padding again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
