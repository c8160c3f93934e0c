# ------------------------------------------------------------------------------
# Makefile   benches, tests and sign-off of the beglna macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/beglna.toml

# KLayout's Python (the kit's PCells, EXTBlock, pictures) and Magic
KPYTHON ?= $(PYTHON_EXE)
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS     := build/gds/lna_core.gds

# every configuration in signoff/, the included parts and locked limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# benches run at the typical corner by the main job
BENCHES := bias wake off step sparam noise amplify terminate

.PHONY: all deps gds png typical test pytest asdrawn signoff pending iip3 crossings plots clean

all: deps typical

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==============================================================================
# Drawn core
# ==============================================================================

gds: $(GDS)

# npn13G2 with 2 to 10 emitters from the kit's PCell; Nx = 1 is read from
# sg13g2_pr.gds itself
build/gds/npn13G2_kit.gds: layout/kit_npn.py
	@mkdir -p build/gds
	$(KPYTHON) layout/kit_npn.py $@ 2 3 4 5 6 7 8 9 10

$(GDS): layout/lna_core.tcl layout/extblock.py build/gds/npn13G2_kit.gds
	@rm -f build/gds/lna_core_magic.gds $@
	LNA_CORE_GDS=build/gds/lna_core_magic.gds LNA_CORE_NPN=build/gds/npn13G2_kit.gds \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl > build/gds/lna_core_magic.log 2>&1 \
	    || { cat build/gds/lna_core_magic.log; exit 1; }
	@grep "lna_core.tcl:" build/gds/lna_core_magic.log
	@test -s build/gds/lna_core_magic.gds || { cat build/gds/lna_core_magic.log; exit 1; }
	$(KPYTHON) layout/extblock.py build/gds/lna_core_magic.gds $@

png: doc/lna_core_layout.png

doc/lna_core_layout.png: $(GDS) layout/png.py
	$(KPYTHON) layout/png.py $(GDS) $@ 1600

# ==============================================================================
# Main job: every bench at the typical corner
# ==============================================================================

typical: gds
	@set -e; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt; \
	done

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: deps gds pytest asdrawn signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# the S-parameter rows on the extracted core with Q2 split back into the
# eight instances drawn, while the extraction merges them
asdrawn: gds
	tclsh asdrawn/run.tcl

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
iip3: deps gds
	@mkdir -p runs
	@echo "# runs/iip3.txt, written by make iip3: two-tone schematic run at tt" > runs/iip3.txt
	@$(SIGNOFF) sim $(CONFIG) iip3 --corner tt >> runs/iip3.txt; status=$$?; cat runs/iip3.txt; exit $$status

# shortest benches at the crossing corners outside the locked four, kept in runs/
crossings: deps
	tclsh crossings/run.tcl

# ==============================================================================
# Datasheet
# ==============================================================================

# plots and the characteristics table from a sign-off run's folder
SPEC_RUN ?= build/signoff/beglna/spec

plots: deps
	$(PYTHON) doc/plots.py $(SPEC_RUN)
	$(PYTHON) doc/characteristics.py $(SPEC_RUN)

clean:
	rm -rf build
