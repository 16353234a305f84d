# OpenROAD-flow-scripts configuration of the zpipe test block on sky130hd
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WHIPS_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = zpipe
export PLATFORM = sky130hd

# structural netlist, taken as it is
BLOCK_NETLIST ?= $(BLOCK_DIR)/zpipe.v
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export VERILOG_FILES = $(BLOCK_NETLIST)
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# our cells beside the kit's
BLOCK_LEFS ?= $(sort $(wildcard $(WHIPS_ROOT)/lef/*.lef))
BLOCK_GDS ?= $(sort $(wildcard $(WHIPS_ROOT)/build/gds/*.gds))
BLOCK_LIBS_TT ?= $(WHIPS_ROOT)/lib/whips__tt_025C_1v80.lib
BLOCK_LIBS_SS ?= $(WHIPS_ROOT)/lib/whips__ss_100C_1v60.lib
export ADDITIONAL_LEFS = $(BLOCK_LEFS)
export ADDITIONAL_GDS = $(BLOCK_GDS)
export ADDITIONAL_LIBS = $(BLOCK_LIBS_TT)

# Repair sees the slow corner too, where the clock tree is late enough to break hold on
# the D inputs.
export CORNERS = tt_025C_1v80 ss_100C_1v60
export TT_025C_1V80_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(BLOCK_LIBS_TT)
export SS_100C_1V60_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib $(BLOCK_LIBS_SS)

# no repair step may put one of our cells in or swap one for another
export DONT_USE_CELLS = whips__*

# floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export DONT_BUFFER_PORTS = 1
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl

# The flop's clock pin is 15 fF, and clkbuf_4 leaves give it 156 ps at the typical corner,
# over the 150 ps that sign-off holds register clock pins to.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_16

# Pin access of tspcpf_1 and pgen_1 takes 17 and 9 s for each orientation, so the router
# reuses what global routing found.
export OR_SEED = 7
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# dont_touch, the virtual-rail rule and the clock tree's exceptions
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/floorplan_hold.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/floorplan_release.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/cts_config.tcl
BLOCK_DONT_TOUCH ?= $(BLOCK_DIR)/zpipe.dont_touch
export BLOCK_DONT_TOUCH
