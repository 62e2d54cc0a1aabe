# =============================================================================
# fill.tcl  filler cells ahead of detailed routing
# =============================================================================

# Fillers placed before the router are checked with the routes, so the
# violation count covers them. The fill step after routing then finds no room.
filler_placement $::env(FILL_CELLS)
check_placement
