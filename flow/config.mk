# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of okera_seq on sky130hd
# ----------------------------------------------------------------------------
# OKERA_ROOT is the project's root, set by flow/flow.tcl.
export DESIGN_NAME        = okera_seq
export DESIGN_NICKNAME    = okera_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(OKERA_ROOT)/rtl/okera_seq.sv
export SDC_FILE           = $(OKERA_ROOT)/flow/okera_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------- corners
# Slow: ss at 1.60 V and -40 C, the view just below the product's 1.7 V, and slower than
# ss_100C_1v60 in clock to output and in rising edges. Fast: ff at 1.95 V and -40 C, whose
# flops are quicker than at 100 C, so hold is closest there.
SKY130HD_LIB             := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- placement
# Port buffers as plain buffers: the resizer's default pick is a delay cell (clkdlybuf4s15).
export BUFFER_PORTS_ARGS      = -buffer_cell sky130_fd_sc_hd__buf_2
# Every path has hundreds of ns of slack, and 500 cells need no routability loop: both modes
# of the global placer are off, which takes two minutes off the flow.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# ---------------------------------------------------------------- threads
# Two threads: on 500 cells the placer and router spend more time in thread start-up and
# waiting than in work, and CI runs other benches beside the flow.
export NUM_CORES              = 2
