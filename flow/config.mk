# ---------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for the sinc3 decimator
# ---------------------------------------------------------------------------
FIGLIN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FIGLIN_ROOT := $(abspath $(FIGLIN_FLOW)/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME            = figlin_sinc3
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(FIGLIN_ROOT)/rtl/figlin_sinc3.sv
export SDC_FILE               = $(FIGLIN_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang
export CORE_UTILIZATION       = 40

# Without -noabc the adders on sky130hd are mapped to slow ripple chains.
export SYNTH_ARGS             = -noabc

# ---------------------------------------------------------------------------
# Corners and repair
# ---------------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN      = 0.1

# The port delays follow the clock tree, so timing is repaired after the SDC
# has been read again on the built tree. The flow unsets SDC_FILE before that
# step, and the path is passed on as FIGLIN_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FIGLIN_FLOW)/post_cts.tcl
export FIGLIN_SDC             = $(SDC_FILE)
