# Fillers go in ahead of the detailed router, so that it sees every cell of the GDS.
filler_placement $::env(FILL_CELLS)
check_placement
