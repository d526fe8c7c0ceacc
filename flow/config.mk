export PLATFORM         = asap7
export DESIGN_NAME      = rx_logic
export DESIGN_NICKNAME  = rx_logic

export RX_FLOW_DIR      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export RX_ROOT          := $(abspath $(RX_FLOW_DIR)/..)

export VERILOG_FILES    = $(sort $(wildcard $(RX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(RX_FLOW_DIR)constraint.sdc

# CLOCK GATES
# rx_clock_gate takes the kit's integrated clock gate under this define. The
# platform lists ICG* as don't-use and sets its list after this file is read, so
# the list is overridden here with the platform's other entries kept.
export VERILOG_DEFINES  = -D RX_CLOCK_GATE_CELL
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF*

# ORFS unsets SDC_FILE after synthesis, so the post-CTS repair reads it under this name
export RX_SDC_FILE      = $(RX_FLOW_DIR)constraint.sdc

# LIBRARY CORNERS
# The lane is built on low-threshold devices, so the logic takes the LVT cells.
export ASAP7_USE_VT     = LVT
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Only inputs get port buffers. The word clock leaves by an output port, and an
# output buffer on its net made the tree builder skip the whole word-clock domain
# (CTS-0105). The outputs drive short wires to the analog code pins.
export BUFFER_PORTS_ARGS = -inputs

# Timing-driven global placement aborts in OpenSTA's required-time search
# (RequiredCmp::requiredsSave) on this design, so placement is wirelength-driven.
export GPL_TIMING_DRIVEN = 0

# ROUTING
export FASTROUTE_TCL    = $(RX_FLOW_DIR)fastroute.tcl

# CLOCK TREE
# The tree builder's own choice, BUFx16f at the root and BUFx24 at the leaves, put
# a third of the locked power into the tree. Leaves of at most 15 sinks need far less.
export CTS_BUF_LIST     = BUFx4f_ASAP7_75t_L BUFx6f_ASAP7_75t_L BUFx8_ASAP7_75t_L BUFx12f_ASAP7_75t_L

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL      = $(RX_FLOW_DIR)pre_cts.tcl
export POST_CTS_TCL     = $(RX_FLOW_DIR)post_cts.tcl
export SKIP_LAST_GASP  ?= 1

# The setup repairs after the tree and after global routing work on the worst
# endpoint only, for at most this many iterations. The logic's longest paths exceed
# the word clock by 2 to 4 ns at the slow corner, and repairing every endpoint ran
# 450 iterations (8 minutes) without moving the worst slack. Hold repair is whole.
export RX_REPAIR_ITERATIONS = 100
export PRE_GLOBAL_ROUTE_TCL = $(RX_FLOW_DIR)pre_global_route.tcl
