BIQUAD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIQUAD_ROOT := $(abspath $(BIQUAD_FLOW)/..)
BIQUAD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_engine
export DESIGN_NICKNAME = cal_engine
export PLATFORM = sky130hd

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BIQUAD_ROOT)/rtl/cal_pkg.sv $(BIQUAD_ROOT)/rtl/cal_engine.sv
export SDC_FILE = $(BIQUAD_FLOW)/cal_engine.sdc

# corners
# The filter runs from 1.7 V to 1.9 V and -40 C to 85 C, and the libraries
# exist only at fixed supplies, so the nearest points outside that range are
# used (1.60 V and 1.95 V). Both are the -40 C views because on this layout the
# cold library gave less setup slack at ss and less hold slack at ff than the
# 100 C one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BIQUAD_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BIQUAD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# power after calibration, read by the flow bench only
export TYPICAL_LIB_FILES = $(BIQUAD_LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib

# repair margins
export SETUP_SLACK_MARGIN = 0
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The tree is small and idles after calibration, so CTS takes its buffers from the smaller clock cells. With
# clkbuf_16 alone the engine drew 0.059 mW after calibration, most of it in the buffers ahead of the gate.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# floorplan
# The core is left sparse so that the router has room on a loaded machine. At 65 % and 0.8, an engine with
# four sets of thresholds still had detailed-routing violations when the bench's 30 minutes ran out.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6

export OR_SEED = 1
export NUM_CORES ?= 2
