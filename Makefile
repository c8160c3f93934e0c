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
LEAVES  := lna_input lna_output lna_decap
LEAF_GDS := $(LEAVES:%=build/gds/%.gds)
MACRO   := build/gds/beglna_macro.gds
LEF     := build/beglna.lef

# every configuration in signoff/, the included parts and locked limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# benches run at the typical corner by the main job
BENCHES := bias wake off step sparam sparam_wide c2_port noise amplify terminate model

# SystemVerilog model and its benches
IVERILOG     ?= iverilog
VVP          ?= vvp
MODEL_BUILD  := build/model
MODEL_CASE   := tests/cases/model_params_tt.txt
MODEL_TT     := build/model_tt/spec/model/tt/beglna_params.txt
MODEL_PARAMS ?= $(MODEL_TT)

.PHONY: all deps gds png density typical test pytest model-test asdrawn signoff pending iip3 linearity crossings em em-rows plots clean

all: deps typical png

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==============================================================================
# Drawn core, leaves and macro
# ==============================================================================

gds: $(GDS) $(LEAF_GDS) $(MACRO) build/gds/beglna.gds $(LEF)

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

# the three leaves in one run; their line spacings come from the ladders of ip/
build/gds/leaves.stamp: layout/leaves.tcl layout/paint.tcl layout/extblock.py $(wildcard ip/*.spice)
	@mkdir -p build/gds
	@rm -f $(LEAVES:%=build/gds/%_magic.gds) $@
	LEAVES_GDS=build/gds $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/leaves.tcl > build/gds/leaves_magic.log 2>&1 \
	    || { cat build/gds/leaves_magic.log; exit 1; }
	@grep "leaves.tcl:" build/gds/leaves_magic.log
	@for cell in $(LEAVES); do \
	    test -s build/gds/$${cell}_magic.gds || { cat build/gds/leaves_magic.log; exit 1; }; \
	    $(KPYTHON) layout/extblock.py build/gds/$${cell}_magic.gds build/gds/$$cell.gds || exit 1; \
	done
	@touch $@

$(LEAF_GDS): build/gds/leaves.stamp

# the macro: pin positions read from the drawn cells, Magic's assembly, and
# the ground's slits, which Magic has no layer for
build/gds/pins.tcl: $(GDS) $(LEAF_GDS) layout/pins.py
	$(KPYTHON) layout/pins.py $@ $(GDS) $(LEAF_GDS) lna_core:gb2

$(MACRO): build/gds/pins.tcl layout/beglna.tcl layout/paint.tcl layout/slits.py em/structures.py $(wildcard ip/*.spice)
	@rm -f build/gds/beglna_macro_magic.gds $@ $(LEF)
	BEGLNA_BUILD=build/gds BEGLNA_LEF=$(LEF) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/beglna.tcl \
	    > build/gds/beglna_magic.log 2>&1 || { cat build/gds/beglna_magic.log; exit 1; }
	@grep "beglna.tcl:" build/gds/beglna_magic.log
	@test -s build/gds/beglna_macro_magic.gds -a -s $(LEF) || { cat build/gds/beglna_magic.log; exit 1; }
	$(KPYTHON) layout/slits.py build/gds/beglna_macro_magic.gds build/gds/beglna_slits.txt $@

$(LEF): $(MACRO)
	@test -s $@

build/gds/beglna.gds: $(MACRO)
	cp $< $@

png: doc/lna_core_layout.png doc/beglna_layout.png

doc/lna_core_layout.png: $(GDS) layout/png.py
	$(KPYTHON) layout/png.py $(GDS) $@ 1600

doc/beglna_layout.png: build/gds/beglna.gds layout/png.py
	$(KPYTHON) layout/png.py build/gds/beglna.gds $@ 1600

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

test: deps gds pytest model-test asdrawn density signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Any compiler message fails the build, warnings included.
$(MODEL_BUILD)/%.vvp: model/%.sv model/beglna.sv
	@mkdir -p $(MODEL_BUILD)
	@messages=$$($(IVERILOG) -g2012 -Wall -o $@ model/beglna.sv $< 2>&1); status=$$?; \
	    test -z "$$messages" || { echo "$$messages"; rm -f $@; exit 1; }; exit $$status

model-test: $(MODEL_BUILD)/tb_beglna.vvp
	@$(VVP) -n $< +params=$(MODEL_CASE) > $(MODEL_BUILD)/tb_beglna.log 2>&1; status=$$?; \
	    cat $(MODEL_BUILD)/tb_beglna.log; \
	    test $$status -eq 0 && grep -qx PASS $(MODEL_BUILD)/tb_beglna.log \
	        && ! grep -q '^FAIL' $(MODEL_BUILD)/tb_beglna.log

# the S-parameter rows on the extracted core with Q2 split back into the
# eight instances drawn, while the extraction merges them
asdrawn: gds
	tclsh asdrawn/run.tcl

# The kit's density deck on the deliverable, one thread: the slit rule
# Slt.i must hold, and the global fill rules are printed as left to the chip.
KLAYOUT  ?= klayout
DRC_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

density: build/gds/beglna.gds layout/density.py
	@mkdir -p build/density
	@rm -f build/density/beglna.lyrdb build/density/beglna.log
	$(KLAYOUT) -b -r $(DRC_DIR)/tech/drc/rule_decks/density.drc \
	    -rd input=$(CURDIR)/build/gds/beglna.gds -rd topcell=beglna_macro -rd top_cell=beglna_macro \
	    -rd report=$(CURDIR)/build/density/beglna.lyrdb -rd log=$(CURDIR)/build/density/beglna.log \
	    -rd threads=1 -rd thr=1 -rd run_mode=deep \
	    -rd drc_json=$(DRC_DIR)/python/sg13g2_pycell_lib/sg13g2_tech_mod.json \
	    -rd drc_json_default=$(DRC_DIR)/tech/drc/rule_decks/sg13g2_tech_default.json \
	    > build/density/run.log 2>&1 || { cat build/density/run.log; exit 1; }
	$(PYTHON) layout/density.py build/density/beglna.lyrdb build/density/beglna.log beglna_macro

# The configurations run side by side, each with its own log, which is
# printed whole once every run has ended; any run that fails fails the target.
SIGNOFF_LOGS := build/signoff-logs

signoff:
	@mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	      echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ==============================================================================
# Records too long for CI
# ==============================================================================

# stretch row: two-tone input IP3 at the typical corner, kept in runs/
iip3: deps gds
	@mkdir -p runs
	@echo "# runs/iip3.txt, written by make iip3: two-tone transient at tt, extracted core" > runs/iip3.txt
	@$(SIGNOFF) sim $(CONFIG) iip3 --corner tt >> runs/iip3.txt; status=$$?; cat runs/iip3.txt; exit $$status

# compression and two-tone IIP3 of the model from one parameter file, kept in
# runs/ whether it passes or not
# the model's parameters at tt, from the command bench on the extracted core
$(MODEL_TT): gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model_tt

linearity: $(MODEL_PARAMS)
	@mkdir -p runs $(MODEL_BUILD)
	@record=runs/model_linearity.txt; \
	    echo "# runs/model_linearity.txt, written by make linearity: figures of the SystemVerilog model" > $$record; \
	    echo "# command: make linearity MODEL_PARAMS=$(MODEL_PARAMS)" >> $$record; \
	    echo "# runs: $(VVP) -n $(MODEL_BUILD)/tb_linearity.vvp +params=$(MODEL_PARAMS)" >> $$record; \
	    messages=$$($(IVERILOG) -g2012 -Wall -o $(MODEL_BUILD)/tb_linearity.vvp model/beglna.sv model/tb_linearity.sv 2>&1); \
	    status=$$?; test -z "$$messages" || { echo "$$messages" >> $$record; status=1; }; \
	    if [ $$status -eq 0 ]; then \
	        $(VVP) -n $(MODEL_BUILD)/tb_linearity.vvp +params=$(MODEL_PARAMS) >> $$record 2>&1; status=$$?; \
	        test $$status -eq 0 && grep -qx PASS $$record || status=1; \
	    fi; \
	    echo "# exit status $$status" >> $$record; cat $$record; exit $$status

# shortest benches and the model bench at the crossing corners outside the
# locked four, on the extracted core, kept in runs/
crossings: deps gds
	tclsh crossings/run.tcl

# field-solver runs of the S-CPW lines and coils, kept in runs/ with their
# failures; Palace and its model builder live in a virtual environment of
# their own, because nothing else needs them
EM_VENV := build/em-venv

$(EM_VENV)/installed: em/requirements.txt
	rm -rf $(EM_VENV)
	$(PYTHON) -m venv $(EM_VENV)
	$(EM_VENV)/bin/pip install --quiet --disable-pip-version-check -r em/requirements.txt
	touch $@

em: deps $(EM_VENV)/installed
	@mkdir -p runs
	@tclsh em/run.tcl; status=$$?; tclsh em/drc.tcl || status=1; exit $$status

# the sparam, noise and wake rows at tt and slow_hot with each ladder at the
# Q of runs/em.txt, kept in runs/
em-rows: deps gds
	tclsh em/rows.tcl

# ==============================================================================
# Datasheet
# ==============================================================================

# plots, the characteristics table and the budget from a sign-off run's folder
SPEC_RUN ?= build/signoff/beglna/spec

plots: deps
	$(PYTHON) doc/plots.py $(SPEC_RUN)
	$(PYTHON) doc/characteristics.py $(SPEC_RUN)
	$(PYTHON) doc/budget.py $(SPEC_RUN)

clean:
	rm -rf build
