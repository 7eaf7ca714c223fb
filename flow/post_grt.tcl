# Diodes with a 20 % margin on the antenna ratio, so that the check after detailed routing finds nothing left
# to repair. The guides are written again because the repair reroutes the nets it touches.
repair_antennas -ratio_margin 20 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
write_guides $::env(RESULTS_DIR)/route.guide
