# Fill cells go in before detailed routing, so the router sees them and its count includes them.
filler_placement $::env(FILL_CELLS)
