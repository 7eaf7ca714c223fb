export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = sky130hd

LATREL_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
LATREL_ROOT := $(realpath $(LATREL_FLOW)/..)
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SYNTHESIS
export VERILOG_FILES      = $(sort $(wildcard $(LATREL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LATREL_FLOW)/constraint.sdc
# Adders are left to ABC. With the platform's full-adder map, or without -noabc, they become ripple
# chains of fa_1 cells, about 1 ns a bit at the slow corner.
export SYNTH_ARGS         = -noabc
export ADDER_MAP_FILE     :=
# ABC maps from the typical Liberty, on which the cells with three or four transistors in series to the supply
# look cheap. At the slow corner a maj3_1 carry takes 0.9 ns against about 0.4 ns for an a21oi and o21ai pair, and
# an or3_1 or or4_1 0.9 to 1.6 ns, so those families are kept out of the mapping and out of repair.
SLOW_STACKS = maj3 or3 or3b or4 or4b or4bb nor4 nor4b nor4bb a2111o a2111oi o41ai xor3 xnor3
export DONT_USE_CELLS = $(foreach cell,$(SLOW_STACKS),$(foreach size,1 2 4,sky130_fd_sc_hd__$(cell)_$(size))) \
                        sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a222oi_1

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
# A met4 strap can end 0.8 um past the core's edge, and its met3 via pads then touch the met3 pins on the die's
# edge, so the core keeps 3 um from the die.
export CORE_MARGIN      = 3
export PLACE_DENSITY    = 0.55
# Unpadded, the detailed router was left with 3,250 violations, mostly met1 shorts at pin access,
# after three iterations of 5 to 6 minutes each.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# The detailed router's shorts and spacing faults are on met1, where the platform's global routing still plans
# 80 % of the tracks, so our own copy of its settings leaves half of met1 to pins and rails.
export FASTROUTE_TCL = $(LATREL_FLOW)/fastroute.tcl

# REPAIR
# Port delays count from the tree's mean arrival, so timing is repaired after the tree is built and the
# SDC is read again (post_cts.tcl). The stock repair inside CTS would work on the ideal-clock budgets.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LATREL_FLOW)/post_cts.tcl
export LATREL_SDC             = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1

# RUN
export OR_SEED   = 7
# Up to global routing; benches/flow.py gives detailed routing every core
export NUM_CORES = 2
