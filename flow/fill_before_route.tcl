# rudbias_dec's flow (flow/config.mk, PRE_DETAIL_ROUTE_TCL): filler cells placed before detailed routing,
# so that the router routes around them; the stock fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
