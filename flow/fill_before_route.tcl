# Fill the rows before detailed routing, so that the router sees the fill
# cells' own shapes and the later fill step has no gap left to fill.
filler_placement $::env(FILL_CELLS)
check_placement
