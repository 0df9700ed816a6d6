# Fillers into every empty site before detailed routing, so that the router routes around
# their shapes; the stock fill step after routing then finds no room left.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
