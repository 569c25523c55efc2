# Sectick logic through the stock flow on sky130hd

SECTICK_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM        = sky130hd
export DESIGN_NICKNAME = sectick

export DESIGN_NAME        = sectick_digital
export VERILOG_FILES      = $(addprefix $(SECTICK_ROOT)/rtl/, \
                              encoder.sv readout.sv histogram.sv calibration.sv sectick_digital.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SECTICK_ROOT)/flow/constraint.sdc

# The SDC is read again once the clock tree is built, so that port budgets count from the
# registers' clock arrival. The flow has unset SDC_FILE by then.
export SECTICK_SDC  := $(SECTICK_ROOT)/flow/constraint.sdc
export POST_CTS_TCL = $(SECTICK_ROOT)/flow/post_cts.tcl

# The kit's full-adder cells make slow ripple chains, so adders take the flow's Kogge-Stone map.
# SYNTH_ARGS = -noabc made the readout's longest path 0.6 ns slower at the slow corner.
export ADDER_MAP_FILE :=

# The mapper sees only the typical library, where majority and three- and four-input OR cells are
# fast, and built compare chains of them. At the slow corner each takes 0.6 to 1.0 ns, so they are
# left out.
SLOW_CELLS := maj3_1 maj3_2 maj3_4 or3_1 or3_2 or3_4 or3b_1 or3b_2 or3b_4 \
              or4_1 or4_2 or4_4 or4b_1 or4b_2 or4b_4 or4bb_1 or4bb_2 or4bb_4
export DONT_USE_CELLS += $(addprefix sky130_fd_sc_hd__, $(SLOW_CELLS))

# Repair and report at the kit's libraries nearest the project's ss and ff corners
# (1.62 V at 105 C, 1.98 V at -40 C). No library is faster than 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Setup is repaired to 0.15 ns after the global route. At 0.05 ns dozens of paths were left
# within a few picoseconds of zero, with nothing in hand for the routed wires.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.15

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

export OR_SEED   = 7
export NUM_CORES ?= 4
