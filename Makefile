# nudge-flops: `make` builds the library (and its venv), `make test` runs every check.
PYTHON    ?= python3
VENV      := .venv
PY        := $(VENV)/bin/python
JOBS      ?= $(shell nproc)
BENCH_CORE ?= 0
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all lib liberty check report compare pins test clean schematics xor timing blocks bench-size size damage-report

all: lib liberty report compare pins

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# every view of every cell, lib/nudge_sc.lef and lib/nudge_sc.v
lib: $(VENV)/stamp
	$(PY) -m nudgeflops -j $(JOBS) build

# lib/nudge_sc__tt_025C_1v80.lib and lib/nudge_sc__ss_100C_1v60.lib from our own ngspice runs
liberty: lib
	$(PY) -m nudgeflops.liberty

# DRC (Magic and KLayout, between taps and in the abutment array), LVS, simulation at tt and ss
check: lib
	$(PY) -m nudgeflops -j $(JOBS) check

# results tables in cells/<cell>/README.md
report: check
	$(PY) -m nudgeflops report

# reports/compare_dfxtp_1.md: every flop beside the kit's dfxtp_1, same extraction, same benches
compare: check
	$(PY) -m nudgeflops compare

# reports/pin_access.md: OpenROAD's pin access of every cell on sky130hd tracks, each access point
# checked on the LEF (fails when a signal pin has fewer than 3 in R0 or MX)
pins: lib
	$(PY) -m nudgeflops pins

# every block in blocks/ placed and routed with ORFS (sky130hd) into build/blocks/, then signed off
# (Magic DRC, the kit's KLayout deck, netgen LVS, STA at tt and ss); results in
# build/blocks/<block>/results.json (cached by content), tables in blocks/*README.md
blocks: lib
	$(PY) -m nudgeflops -j $(JOBS) block
	$(PY) -m nudgeflops block-report

# the sizing loop's evaluation, timed: 8 seeded random candidates of dffsl_1 on one core (a
# benchmark, not a test): seconds per stage and evaluations per minute
bench-size: lib
	taskset -c $(BENCH_CORE) $(PY) -m nudgeflops bench-size nudge_sc__dffsl_1 --count 8 --seed 1

# the sizing loop: TRIALS evaluations of CELL (trial 0 its sizing_start.yaml), Optuna's TPE seeded
# with SEED; writes cells/$(CELL)/sizing.yaml (what `make` then builds), reports/sizing/$(CELL).csv
# and .png. Ctrl-C keeps every finished trial: the same command resumes.
TRIALS ?= 200
SEED   ?= 1
size: lib
	@test -n "$(CELL)" || { echo "make size CELL=<flop> [TRIALS=$(TRIALS)] [SEED=$(SEED)]" >&2; exit 2; }
	$(PY) -m nudgeflops -j $(JOBS) size $(CELL) --trials $(TRIALS) --seed $(SEED)

schematics: $(VENV)/stamp
	$(PY) -m nudgeflops schematics

xor: lib
	$(PY) -m nudgeflops xor

timing: $(VENV)/stamp
	$(PY) -m nudgeflops timing

# reports/damage.md: the damage suite (tests/damage.py: damaged copies of every cell must fail
# their checks); the tests run the same suite and compare the committed report with their run
damage-report: lib
	PYTHONPATH=. $(PY) tests/damage.py -j $(JOBS)

# every check, the damaged copies included; results cached by content in build/. The Liberty
# characterization, the longest stage, starts first, beside the tests and under them (SCHED_IDLE:
# it runs only on a core the tests leave idle, one of two through most of the blocks' and pin
# access's stages), with simulator slots of its own. The tests that need the Liberty run last
# (tests/conftest.py); the first of them waits for it (a lock in build/char) and reads its
# caches. A characterization that fails fails the run, whatever the tests said.
BG_CHAR_LOG := build/char/background.log
test: $(VENV)/stamp
	@mkdir -p build/char
	@NUDGE_SPICE_LOCKS=$(CURDIR)/build/char/background-slots chrt --idle 0 \
	  $(PY) -m nudgeflops.liberty --characterize-only > $(BG_CHAR_LOG) 2>&1 & bg=$$!; \
	trap 'kill $$bg 2>/dev/null; exit 130' INT TERM; \
	echo "the Liberty characterization runs beside the tests (pid $$bg, $(BG_CHAR_LOG))"; \
	$(PY) -m pytest --durations=20 tests; rc=$$?; \
	if ! wait $$bg; then echo "FAILED: the Liberty characterization beside the tests ($(BG_CHAR_LOG)):"; \
	  tail -n 30 $(BG_CHAR_LOG); rc=1; fi; \
	tail -n 1 $(BG_CHAR_LOG); exit $$rc

clean:
	rm -rf build
