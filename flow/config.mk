# flow/config.mk: trokel_seq through OpenROAD-flow-scripts, sky130hd.
# Run by flow/run.sh, which sets TROKEL_ROOT to the project root.

export DESIGN_NAME     = trokel_seq
export DESIGN_NICKNAME = trokel_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TROKEL_ROOT)/rtl/trokel_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TROKEL_ROOT)/flow/constraint.sdc

# Repair and timing at the slow and the fast corner, as sign-off times them.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 30 cells: a fixed die wide enough for two met4 and met5 straps.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.30

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
