# Fill every empty site before detailed routing, so that the router sees the fill's shapes.
filler_placement $::env(FILL_CELLS)
check_placement
