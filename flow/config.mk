RAWL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RAWL_ROOT := $(patsubst %/,%,$(dir $(RAWL_FLOW)))

export DESIGN_NAME = rawl_fsm
export DESIGN_NICKNAME = rawl_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAWL_ROOT)/rtl/rawl_fsm.sv $(RAWL_ROOT)/rtl/rawl_clock_gate.sv
export VERILOG_DEFINES = -DRAWL_CLOCK_GATE_CELL
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RAWL_FLOW)/constraint.sdc

# timing corners
# OVDD reaches 1.98 V, beyond the fastest Liberty, so hold must keep 0.3 ns of slack there.
# Hold is repaired on estimated parasitics, on which the worst paths between the gated branches
# show about 0.05 ns more hold slack than after routing, so the repair aims 0.05 ns higher.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.35

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# pins
# the analog-facing pins take every metal2 track, the pitch of rawl_analog's own pins
export IO_CONSTRAINTS = $(RAWL_FLOW)/pins.tcl
export PLACE_PINS_ARGS = -min_distance 1 -min_distance_in_tracks

# four threads: the detail route spends most of its time clearing its last 16 violations, and
# with two threads that took 12 minutes of a CI run; the routed DEF is the same with two or four
export NUM_CORES = 4

# clock tree
# the ungated part of the tree toggles in idle, so it is built of small buffers with no latency balancing
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -buf_list "sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2" \
    -root_buf sky130_fd_sc_hd__clkbuf_1 -no_insertion_delay -dont_use_dummy_load
