# a net at 42 % of its limit on the global routes has failed after detailed routing, so the repair works to 40 % of each ratio limit
repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) -ratio_margin 60
check_placement -verbose
