# What every block in blocks/ sets alike for ORFS (platform sky130hd): the nudge_sc library's
# views, our tap, fill and tie, the kit's own GDS, the router's iteration limit. A block's
# config.mk sets NUDGE_BLOCK_DIR, its design, Verilog, SDC, die and core, then includes this file.
# Every path is absolute, derived from the including file's location, so any clone works.
# NUDGE_LIBRARY = kit (counter4_kit, the reference) leaves our library out: the kit's flop, tap,
# fill and tie, as the platform sets them, and the same flow otherwise.
# The clone's root from this file's own place (not the block's): a block folder elsewhere (the
# tests' copies under build/) that includes this file by its path finds the library the same.
NUDGE_ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
NUDGE_CELLS     := nudge_sc__clkinv_1 nudge_sc__clkinv_2 nudge_sc__clkinv_4 nudge_sc__conb_1 \
                   nudge_sc__dff_1 nudge_sc__dffsl_1 nudge_sc__dfftd_1 nudge_sc__dffcn_1 \
                   nudge_sc__tap_1 nudge_sc__fill_4 nudge_sc__fill_8

# NUM_CORES: ORFS takes nproc unless given (make blocks passes -j JOBS)
export NUM_CORES ?= $(shell nproc)

export PLATFORM     = sky130hd

# The kit's cells from the kit's own GDS: the platform's copy of sky130_fd_sc_hd__buf_16 holds two
# licon.8a errors that Magic reports (../shared/FACTS.md); the kit's is clean.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(ADDITIONAL_GDS)

# The detailed router stops after 20 iterations at most (ORFS default 64): a block that routes
# clean does so in a few (blocks/README.md); what is left after 20 is reported, not waived: the
# sign-off fails on it.
export DETAILED_ROUTE_END_ITERATION ?= 20

# Port buffers: the kit's buf_2. Left to itself buffer_ports takes sky130_fd_sc_hd__clkdlybuf4s50_1,
# a delay cell (0.85 ns at ss on FLAG of counter4_td), which the sizer cannot swap for a buffer
# afterwards (MATCH_CELL_FOOTPRINT keeps a cell's footprint, and that footprint is the delay cell's).
export BUFFER_PORTS_ARGS ?= -buffer_cell sky130_fd_sc_hd__buf_2

NUDGE_LIBRARY ?= nudge_sc
ifeq ($(NUDGE_LIBRARY),nudge_sc)
export ADDITIONAL_LEFS = $(NUDGE_ROOT)/lib/nudge_sc.lef
export ADDITIONAL_LIBS = $(NUDGE_ROOT)/lib/nudge_sc__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach c,$(NUDGE_CELLS),$(NUDGE_ROOT)/build/cells/$(c)/$(c).gds)

# Our physical cells. The platform sets TAP_CELL_NAME and the tie cells with '=' after this
# file is read, so they are overridden here; FILL_CELLS is '?=' there. The one-site filler is
# our tap (there is no fill_1/fill_2 of ours).
override export TAP_CELL_NAME = nudge_sc__tap_1
override export TIEHI_CELL_AND_PORT = nudge_sc__conb_1 HI
override export TIELO_CELL_AND_PORT = nudge_sc__conb_1 LO
export FILL_CELLS = nudge_sc__fill_8 nudge_sc__fill_4 nudge_sc__tap_1

# The kit's physical cells and tie are never to be used (ORFS inserts no decaps on this
# platform; listing them keeps the resizer and fillers off them too).
export DONT_USE_CELLS += sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__conb_1 \
    sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_6 \
    sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_12 \
    sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
else ifneq ($(NUDGE_LIBRARY),kit)
$(error NUDGE_LIBRARY is nudge_sc or kit, not $(NUDGE_LIBRARY))
endif
