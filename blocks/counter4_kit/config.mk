# counter4_kit: the plain counter on the kit's sky130_fd_sc_hd__dfxtp_1 with the kit's tap, fill and
# tie (NUDGE_LIBRARY = kit: our library is not read), the reference for counter4, counter4_td and
# counter4_dff: same logic, die and flow (no FLAG, the kit's flop has none). Run from
# build/blocks/counter4_kit (python -m nudgeflops block counter4_kit, or
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<abs>/blocks/counter4_kit/config.mk NUM_CORES=4).
# The library's settings, shared by every block, are in blocks/nudge_sc.mk.
NUDGE_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME  = counter4_kit
export DESIGN_NICKNAME = counter4_kit

export VERILOG_FILES = $(NUDGE_BLOCK_DIR)/counter4_kit.v
export SDC_FILE      = $(NUDGE_BLOCK_DIR)/constraint.sdc

# Fixed die and core (um); the core holds 18 rows of 2.72 um.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10.88 70 59.84
export PLACE_DENSITY = 0.45

NUDGE_LIBRARY = kit
include $(NUDGE_BLOCK_DIR)/../nudge_sc.mk
