# counter4_mix on ORFS sky130hd with the nudge_sc cells: our flops, inverters, tap, fill and tie; logic from
# sky130_fd_sc_hd. Run from build/blocks/counter4_mix (python -m nudgeflops block counter4_mix, or
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/blocks/counter4_mix/config.mk NUM_CORES=4).
# The library's settings, shared by every block, are in blocks/nudge_sc.mk.
NUDGE_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME  = counter4_mix
export DESIGN_NICKNAME = counter4_mix

export VERILOG_FILES = $(NUDGE_BLOCK_DIR)/counter4_mix.v
export SDC_FILE      = $(NUDGE_BLOCK_DIR)/constraint.sdc

# Fixed die and core (um); the core holds 18 rows of 2.72 um.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10.88 70 59.84
export PLACE_DENSITY = 0.45

include $(NUDGE_BLOCK_DIR)/../nudge_sc.mk
