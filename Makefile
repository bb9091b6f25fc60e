# etchmux-compare: the sign-off flow, one gate per step, in sign-off order (docs/flow.md).
#   make               every step, then the comparison report (build/reports/comparison.md) and the unmet list;
#                      does not run the tests, and removes the results of an earlier test run, so the unmet list
#                      marks the rows gated by the tests "not run in this build (make test runs it)"
#   make setup         installs missing Debian packages and the klayout module, checks every tool
#                      (.ci/setup); make and make test run it first
#   make test          the same steps, then tests/run.tcl; keeps going after a failed gate, exits non-zero
#                      when any gate or the runner failed; the last line is the runner's "N passed, N failed"
#   make and make test write the run's wall time, set-up included, to build/wall_time.txt (target, seconds,
#   cores, jobs, commit, date) before the unmet list, which judges make test's figure against the limit
#   ci_wall_time_max_min; each stage's time goes to build/times.txt.
#   make STEP          one step: netlist layout lefcheck drc lvs pex function char views uniqueness kitcompare block
#                      (CELL=name passes -cell name -scratch build/cell/name: the verdict goes to
#                      build/cell/name/results, not build/results; without it a step does every cell of the
#                      spec's pins table)
#   make unmet         the list of unmet items;  make report  prints the comparison report;
#   make times         prints each stage's time (build/times.txt) and the run's wall time (build/wall_time.txt)
#   make update-views  copies the comparison report to docs/comparison.md (flow/kitcompare.tcl -update;
#                      first, so that the report names a commit without the views' changes) and the
#                      regenerated views to lib/ (flow/views.tcl -update)
#   make clean         removes build/
# Each step runs through `tclsh flow/gate.tcl stage GATE SCRIPT...`, which writes build/results/GATE.pass
# or .fail (a missing script or a crash is a fail) and the stage's wall time to build/times.txt.
SHELL := /bin/bash
TCLSH ?= tclsh
# nproc obeys OMP_NUM_THREADS (set to 1 below for ngspice): count cores without it. An empty JOBS
# from the environment counts as unset.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
ifeq ($(strip $(JOBS)),)
override JOBS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
endif
CELL ?=
export JOBS
# The only kit; the machine's own PDK variable may name another (a command-line PDK= still overrides).
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export TMPDIR ?= /tmp
# .ci/setup links Debian's netgen-lvs here as netgen when netgen itself is missing.
export PATH := $(CURDIR)/.ci-bin:$(PATH)

STAGES := netlist layout lefcheck drc lvs pex function char views uniqueness kitcompare block
STAGE := $(TCLSH) flow/gate.tcl stage
# A run on one cell judges less than the specification names: its verdict goes under build/cell/CELL/results,
# never build/results (flow/gate.tcl), and an unknown name stops it before any result is touched.
ARGS := $(if $(CELL),-- -cell $(CELL) -scratch build/cell/$(CELL))
SUBMAKE := $(MAKE) --no-print-directory

.NOTPARALLEL:
.PHONY: all test setup $(STAGES) tests report unmet times update-views clean

# A run starts with no stage times, no wall time and no result of an earlier test run (the tests judge the
# products of the run they belong to); the set-up runs inside the run's wall time.
START_RUN := mkdir -p build/results build/tests && rm -f build/times.txt build/wall_time.txt \
	build/results/tests.pass build/results/tests.fail build/tests/misses.txt && date +%s > build/run_start.txt
# $(call RECORD_WALL,TARGET): the run's wall time so far, for the unmet list's row ci.wall_time. cores: the
# cores this run may use (nproc without OMP_NUM_THREADS obeys taskset).
RECORD_WALL = s=$$(( $$(date +%s) - $$(cat build/run_start.txt) )) && \
	printf 'target %s\nseconds %s\ncores %s\njobs %s\ncommit %s\ndate %s\n' $(1) "$$s" \
	"$$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)" "$(JOBS)" \
	"$$(git describe --always --dirty 2>/dev/null || echo none)" "$$(date -u +%Y-%m-%dT%H:%M:%SZ)" \
	> build/wall_time.txt

all:
	@$(START_RUN)
	+@$(SUBMAKE) setup
	-+@$(SUBMAKE) -k $(STAGES)
	-+@$(SUBMAKE) -k report
	@$(call RECORD_WALL,all)
	-+@$(SUBMAKE) unmet
	@$(TCLSH) flow/gate.tcl summary $(STAGES)

# The runner goes last, after every gate; its summary line is repeated as the last line.
test:
	@$(START_RUN)
	+@$(SUBMAKE) setup
	-+@$(SUBMAKE) -k $(STAGES)
	-+@$(SUBMAKE) tests
	@$(call RECORD_WALL,test)
	-+@$(SUBMAKE) unmet
	@$(TCLSH) flow/gate.tcl summary $(STAGES) tests -repeat build/logs/tests.log

# Installs what is missing (Debian packages, the klayout module) and checks every tool.
setup:
	@bash .ci/setup

netlist:
	@$(STAGE) netlist flow/netlist.tcl $(ARGS)
layout:
	@$(STAGE) layout flow/layout.tcl $(ARGS)
lefcheck:
	@$(STAGE) lefcheck flow/lefcheck.tcl $(ARGS)
drc:
	@$(STAGE) drc flow/drc.tcl $(ARGS)
lvs:
	@$(STAGE) lvs flow/lvs.tcl $(ARGS)
pex:
	@$(STAGE) pex flow/pex.tcl $(ARGS)
function:
	@$(STAGE) function flow/function.tcl $(ARGS)
char:
	@$(STAGE) char flow/char.tcl flow/liberty.tcl flow/verilog.tcl $(ARGS)
views:
	@$(STAGE) views flow/views.tcl $(ARGS)
uniqueness:
	@$(STAGE) uniqueness flow/uniqueness.tcl $(ARGS)
kitcompare:
	@$(STAGE) kitcompare flow/kitcompare.tcl $(ARGS)
block:
	@$(STAGE) block flow/block.tcl

tests:
	@$(STAGE) tests -by-exit tests/run.tcl

report:
	@if [ -s build/reports/comparison.md ]; then cat build/reports/comparison.md; \
	else echo "no comparison report: build/reports/comparison.md is missing or empty (flow/kitcompare.tcl writes it)"; exit 1; fi

unmet:
	@$(TCLSH) flow/unmet.tcl

times:
	@if [ -s build/times.txt ]; then cat build/times.txt; else echo "no stage times: build/times.txt is missing"; exit 1; fi
	@if [ -s build/wall_time.txt ]; then echo "the run's wall time (build/wall_time.txt):"; sed 's/^/  /' build/wall_time.txt; \
	else echo "no wall time: build/wall_time.txt is missing (make and make test write it)"; exit 1; fi

update-views:
	$(TCLSH) flow/kitcompare.tcl -update
	$(TCLSH) flow/views.tcl -update

clean:
	rm -rf build
