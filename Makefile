# ------------------------------------------------------------------------------
# Makefile   benches, tests and sign-off of the beglna macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/beglna.toml

# every configuration in signoff/, the included parts and locked limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# benches run at the typical corner by the main job
BENCHES := bias wake off step sparam noise amplify terminate

.PHONY: all deps typical test pytest signoff pending iip3 crossings clean

all: deps typical

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==============================================================================
# Main job: every bench at the typical corner
# ==============================================================================

typical:
	@set -e; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	done

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: deps pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ==============================================================================
# Records too long for CI
# ==============================================================================

# stretch row: two-tone input IP3 at the typical corner, kept in runs/
iip3: deps
	@mkdir -p runs
	@echo "# runs/iip3.txt, written by make iip3: two-tone schematic run at tt" > runs/iip3.txt
	@$(SIGNOFF) sim $(CONFIG) iip3 --corner tt >> runs/iip3.txt; status=$$?; cat runs/iip3.txt; exit $$status

# shortest benches at the crossing corners outside the locked four, kept in runs/
crossings: deps
	tclsh crossings/run.tcl

clean:
	rm -rf build
