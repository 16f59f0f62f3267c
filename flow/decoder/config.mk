# Decoder flow configuration

# Paths from this file, so that the flow runs from any folder
DECODER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECODER_ROOT := $(abspath $(DECODER_FLOW_DIR)/../..)

# Design
export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = sky130hd
export VERILOG_FILES = $(DECODER_ROOT)/rtl/decoder.sv
export SDC_FILE = $(DECODER_FLOW_DIR)/constraint.sdc
# The RTL uses SystemVerilog casts, so it is read by slang.
export SYNTH_HDL_FRONTEND = slang
# Map the flash count to gates, not to the slow full adders.
export ADDER_MAP_FILE :=
# Map for speed, as if the selects had the plan's 1 ns, not for the 200 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 1000
# The area script's smaller gates load the input bridges less, which makes the selects faster here.
export ABC_AREA = 1

# Corners
# The kit's nearest libraries to the stage's range (1.62 V to 1.98 V, -40 C to 85 C).
# At 1.60 V the cold library is the slower one for this logic, and at 1.95 V (the kit's highest) the cold one is the faster.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# About 45 cells (370 um2). A 40 um die holds them at about 40% and leaves room for the pins;
# at 34 um the platform's met4 power straps no longer fit the core.
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 35.36
export PLACE_DENSITY = 0.5

# Ports
# The stage's bridge buffers already drive and receive every port, so the flow adds none.
export DONT_BUFFER_PORTS = 1

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Hooks
# Rename bracketed cells and nets, and write each corner's figures.
export POST_CTS_TCL = $(DECODER_FLOW_DIR)/plain_names.tcl
export POST_FINAL_REPORT_TCL = $(DECODER_FLOW_DIR)/figures.tcl

# Repeatable runs
export OR_SEED = 1
