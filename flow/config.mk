# cal_fsm (rtl/cal_fsm.sv) through the stock OpenROAD-flow-scripts flow on the ihp-sg13g2
# platform, used where it lies ($FLOW_HOME/platforms/ihp-sg13g2). benches/fsm_flow.py runs
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<work folder> NUM_CORES=2
# and times the result itself (flow/sta.tcl), one Liberty corner at a time.
export DESIGN_NAME = cal_fsm
export PLATFORM    = ihp-sg13g2

FSM_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(abspath $(FSM_FLOW)/../rtl/cal_fsm.sv)
export SDC_FILE      = $(FSM_FLOW)/cal_fsm.sdc

# The flow repairs both Liberty corners that the sign-off times: slow (1.08 V, 125 C) and
# fast (1.32 V, -40 C) of sg13g2_stdcell, as the platform lists them (SLOW_LIB_FILES,
# FAST_LIB_FILES). Hold is repaired with a margin above the 5 % derate that the final timing
# adds (a few per cent of a clock tree of well under 1 ns).
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: a few hundred cells. The platform's power ring sits in CORE_MARGIN (17.5 um), and
# wants a core of about 100 um or more; 30 % utilisation keeps the router's work small.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Routing: tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1-Metal5) and a
# layer adjustment of 0.3: the platform's own tracks miss the cells' grid, and `signoff help
# closing` records that routing took a third of the time with these.
export MAKE_TRACKS   = $(FSM_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FSM_FLOW)/fastroute.tcl

# Clock tree: the Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The one seed of the flow (detailed routing); placement is deterministic.
export OR_SEED = 1
