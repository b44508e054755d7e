# OXSTEP flow. `make` runs the main job (every step of every block at all 45 corners, the
# datasheets, the planted faults, the unmet list); `make test` runs the flow of every block at the
# three CI corners, the tests (gates, cross-checks, planted faults) and prints the unmet list.
# BLOCK=<b> narrows any target to one block; each step runs alone: make <step> BLOCK=<b>.
.DEFAULT_GOAL := all
# every block, each after the blocks it uses (block.yaml uses:)
BLOCKS := $(shell $(or $(PYTHON),python3) -m oxstep blocks)
BLOCK ?= $(BLOCKS)
FORM ?= full
JOBS ?= $(shell nproc)
PYTHON ?= python3
export PDK := ihp-sg13g2
OX = $(PYTHON) -m oxstep
LVS_OPTS = $(if $(LVS_NETLIST),--lvs-netlist $(abspath $(LVS_NETLIST))) $(if $(LVS_GDS),--lvs-gds $(abspath $(LVS_GDS)))
STEPS = netlist sim layout drc guardring capgate lvs pex pexsim check
# pytest workers: one per core (pytest-xdist); each test file stays on one worker
TEST_WORKERS ?= $(JOBS)
NOW = date +%s
# a recipe over $(BLOCK) fails when there is no block (`python3 -m oxstep blocks` failed: a loop, a
# use of no block, an unreadable block.yaml), never runs nothing and passes
NEED_BLOCKS = test -n "$(strip $(BLOCK))" || { echo "no blocks: python3 -m oxstep blocks failed or found none"; exit 1; }

.PHONY: all flow flow-parallel test unmet datasheet faults clean setup rtl cosim $(STEPS)

# pinned Python packages (requirements.txt); the tools (ngspice, KLayout, Magic) and the kit come
# with the machine and are checked, not installed.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@for t in ngspice klayout magic iverilog vvp verilator g++ git; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

all: setup
	$(MAKE) --no-print-directory flow FORM=full
	@set -e; $(NEED_BLOCKS); for b in $(BLOCK); do $(OX) datasheet --block $$b --form full; done
	$(MAKE) --no-print-directory faults
	$(OX) unmet --block $(firstword $(BLOCK))

# the planted faults of the specification (section 6), each a patch applied to a copy of the repository
faults:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_faults.py

# every step of every block (BLOCK narrows it), each step's time printed
flow:
	@set -e; $(NEED_BLOCKS); for b in $(BLOCK); do steps=$$($(OX) steps $$b); for s in $$steps; do \
	  echo "=== $$s ($$b, $(FORM) corners)"; t0=$$($(NOW)); \
	  $(OX) $$s --block $$b --form $(FORM) --jobs $(JOBS); \
	  echo "=== $$s ($$b) done in $$(( $$($(NOW)) - t0 )) s"; \
	done; done

# the same steps with the blocks side by side: every block's first steps (its netlist or model,
# which the blocks that use it need) in dependency order, then the rest of every block at once,
# each block's output to build/flow-<block>.log, printed in order once all have ended (the long
# schematic benches of one block then run beside the layout steps of the others). Within a
# block, its schematic benches (sim) run beside its layout steps and extracted benches (layout
# .. pexsim, in order, stopping at the first that fails); its check runs once both have passed.
# one step of block $$b: its name and time printed; the step's exit status
RUN_STEP = { echo "=== $$s ($$b, $(FORM) corners)"; t0=$$($(NOW)); \
	  $(OX) $$s --block $$b --form $(FORM) --jobs $(JOBS) && \
	  echo "=== $$s ($$b) done in $$(( $$($(NOW)) - t0 )) s"; }

flow-parallel:
	@set -e; $(NEED_BLOCKS); mkdir -p build; for b in $(BLOCK); do steps=$$($(OX) steps $$b first); for s in $$steps; do \
	  echo "=== $$s ($$b, $(FORM) corners)"; t0=$$($(NOW)); \
	  $(OX) $$s --block $$b --form $(FORM) --jobs $(JOBS); \
	  echo "=== $$s ($$b) done in $$(( $$($(NOW)) - t0 )) s"; \
	done; done; \
	pids=""; for b in $(BLOCK); do steps=$$($(OX) steps $$b rest); \
	  ( sim=""; mid=""; last=""; for s in $$steps; do case $$s in sim) sim=sim;; check) last=check;; \
	      *) mid="$$mid $$s";; esac; done; \
	    if [ -n "$$sim" ]; then ( s=sim; $(RUN_STEP) ) > build/flow-$$b-sim.log 2>&1 & spid=$$!; fi; \
	    rc=0; for s in $$mid; do $(RUN_STEP) || { rc=1; break; }; done; \
	    if [ -n "$$sim" ]; then wait $$spid || rc=1; cat build/flow-$$b-sim.log; fi; \
	    if [ $$rc = 0 ]; then for s in $$last; do $(RUN_STEP) || rc=1; done; fi; exit $$rc \
	  ) > build/flow-$$b.log 2>&1 & pids="$$pids $$!"; \
	done; rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for b in $(BLOCK); do cat build/flow-$$b.log; done; exit $$rc

$(STEPS) rtl cosim datasheet:
	@set -e; $(NEED_BLOCKS); for b in $(BLOCK); do $(OX) $@ --block $$b --form $(FORM) --jobs $(JOBS) $(LVS_OPTS); done

unmet:
	$(OX) unmet --block $(firstword $(BLOCK))

# the flow at the CI corners, then the tests on one worker per core, then the unmet list; the
# planted faults (each on its own copy of the repository, needing nothing of the flow) run from
# the start beside them; each stage's time printed; the exit status is non-zero when any stage fails
test: setup
	@rc=0; t0=$$($(NOW)); mkdir -p build; \
	( tf=$$($(NOW)); $(PYTHON) -m pytest -q -p no:cacheprovider --durations=15 tests/test_faults.py; \
	  frc=$$?; echo "=== stage planted faults done in $$(( $$($(NOW)) - tf )) s (exit $$frc)"; exit $$frc ) \
	  > build/faults-stage.log 2>&1 & fpid=$$!; \
	$(MAKE) --no-print-directory flow-parallel FORM=short || rc=1; \
	echo "=== stage flow (short corners, blocks: $(BLOCK)) done in $$(( $$($(NOW)) - t0 )) s"; t0=$$($(NOW)); \
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(TEST_WORKERS) --dist loadfile --durations=15 \
	  --ignore=tests/test_faults.py tests || rc=1; \
	echo "=== stage tests ($(TEST_WORKERS) workers) done in $$(( $$($(NOW)) - t0 )) s"; t0=$$($(NOW)); \
	wait $$fpid || rc=1; cat build/faults-stage.log; \
	echo "=== stage planted faults waited for $$(( $$($(NOW)) - t0 )) s more"; t0=$$($(NOW)); \
	$(OX) unmet --block $(firstword $(BLOCK)) || rc=1; \
	echo "=== stage unmet list done in $$(( $$($(NOW)) - t0 )) s"; \
	echo "make test: exit $$rc"; exit $$rc

clean:
	rm -rf build
