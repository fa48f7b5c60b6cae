# Fill before detailed routing
# Filler placed on the finished routes is never checked by the router, so it goes in first.
filler_placement $::env(FILL_CELLS)
check_placement
