# Fill before detailed routing, so that the router's final check covers the fill cells
filler_placement $::env(FILL_CELLS)
check_placement
