# the stock flow fills after detailed routing; filled ahead of it, the routed block was clean
filler_placement $::env(FILL_CELLS)
check_placement
