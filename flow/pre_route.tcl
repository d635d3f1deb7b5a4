# ------------------------------------------------------------------------------
# pre_route.tcl    Filler cells ahead of detailed routing
# ------------------------------------------------------------------------------

# Fillers go in before detailed routing, so the router works around their
# shapes and the flow's own fill step afterwards finds no free site.
filler_placement $::env(FILL_CELLS)
check_placement
