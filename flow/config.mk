# ============================================================================
#  config.mk    stock-flow settings for wake_seq on sky130hd
# ============================================================================
WAKE_SEQ_FLOW := $(dir $(realpath $(DESIGN_CONFIG)))
WAKE_SEQ_ROOT := $(realpath $(WAKE_SEQ_FLOW)..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
#  Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = sky130hd

# slang reads the RTL, as in the project's own synthesis. The kit clock gate is
# a Liberty cell there, so synthesis keeps it as it is.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(WAKE_SEQ_ROOT)/rtl/wake_seq.sv
export SDC_FILE           = $(WAKE_SEQ_FLOW)constraint.sdc

# ----------------------------------------------------------------------------
#  Timing corners
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
#  Clock tree
# ----------------------------------------------------------------------------
# The stock arguments, without dummy loads. A dummy load on the stopped
# clock is an inverter with an open output, and the final report's image
# step stopped on it (GUI-0111) and did not exit in two runs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# ----------------------------------------------------------------------------
#  Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# ----------------------------------------------------------------------------
#  Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(WAKE_SEQ_FLOW)corner_slack.tcl
