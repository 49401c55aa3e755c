# wake_seq through the stock OpenROAD flow on sky130hd.
# flow/run.sh copies this file, constraint.sdc and corners.tcl into build/flow/design and runs
# the flow's Makefile on that copy, with FRAMEFLASH_ROOT set to the project's root.

export DESIGN_NAME = wake_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FRAMEFLASH_ROOT)/rtl/wake_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# Synthesis maps with the platform's typical library (LIB_FILES); every later step, its
# repairs and its reports use the two corners below.
# ABC's delay target in ps: the 10 ns SEQCLK period (the SDC itself is in ns).
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
# The macro runs from 1.62 to 1.98 V and -40 to 125 C; the kit's Liberty reaches 1.60 V,
# 1.95 V and 100 C. On the routed sequencer OpenSTA gave less setup slack with ss_n40C_1v60
# than with ss_100C_1v60, and less hold slack with ff_n40C_1v95 than with ff_100C_1v95.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair aims 50 ps past zero slack, so that routing's wire changes do not undo it.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
# Each corner's worst setup and hold slack, and the unrouted nets, for python/flow_report.py.
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl

# FLOORPLAN
# About 55 cells (600 um2 with the taps, repair and clock buffers) in a 40 um square core, two
# fifths full, with room for the ten pins along its edges.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
