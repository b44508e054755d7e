# OXSTEP flow. `make` runs the main job (every step at all 45 corners, the datasheet, the planted
# faults, the unmet list); `make test` runs the flow at the three CI corners, the tests (gates,
# cross-checks, planted faults) and prints the unmet list. Each step runs alone: make <step> BLOCK=<block>.
.DEFAULT_GOAL := all
BLOCK ?= ota
FORM ?= full
JOBS ?= $(shell nproc)
PYTHON ?= python3
export PDK := ihp-sg13g2
OX = $(PYTHON) -m oxstep
LVS_OPTS = $(if $(LVS_NETLIST),--lvs-netlist $(abspath $(LVS_NETLIST))) $(if $(LVS_GDS),--lvs-gds $(abspath $(LVS_GDS)))
STEPS = netlist sim layout drc lvs pex pexsim check

.PHONY: all flow test unmet datasheet faults clean setup $(STEPS)

# pinned Python packages (requirements.txt); the tools (ngspice, KLayout, Magic) and the kit come
# with the machine and are checked, not installed.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@for t in ngspice klayout magic git; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

all: setup
	$(MAKE) --no-print-directory flow FORM=full
	$(OX) datasheet --block $(BLOCK) --form full
	$(MAKE) --no-print-directory faults
	$(OX) unmet --block $(BLOCK)

# the planted faults of the specification (section 6), each a patch applied to a copy of the repository
faults:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_faults.py

flow:
	@set -e; for s in $(STEPS); do \
	  echo "=== $$s ($(BLOCK), $(FORM) corners)"; t0=$$(date +%s); \
	  $(OX) $$s --block $(BLOCK) --form $(FORM) --jobs $(JOBS); \
	  echo "=== $$s done in $$(( $$(date +%s) - t0 )) s"; \
	done

$(STEPS) datasheet:
	$(OX) $@ --block $(BLOCK) --form $(FORM) --jobs $(JOBS) $(LVS_OPTS)

unmet:
	$(OX) unmet --block $(BLOCK)

test: setup
	@rc=0; \
	$(MAKE) --no-print-directory flow FORM=short || rc=1; \
	$(PYTHON) -m pytest -q -p no:cacheprovider --durations=15 tests || rc=1; \
	$(OX) unmet --block $(BLOCK) || rc=1; \
	echo "make test: exit $$rc"; exit $$rc

clean:
	rm -rf build
