# pearl-ladder build and sign-off

CONFIG := signoff/pearl_ladder.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_hot fast_cold slow_cold
SIM_DIR := build/signoff/pearl_ladder.sim

# Python environment
VENV := build/venv
PYTHON := $(VENV)/bin/python3
SYSTEM_PYTHON ?= python3

# Put the venv first in every recipe, because signoff's post steps run python3 -m ladder
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# The layout runs in the kit's Python, which has KLayout but not gdstk
PYTHON_EXE ?= python3
GDSTK_VERSION := 1.0.2
LAYOUT_LIB := build/layout/python
CORE_GDS := build/layout/da_core.gds
CORE_LEF := build/layout/da_core.lef
CORE_EXTRACTED := build/extracted/da_core.spice
CORE_MERGED := build/extracted/da_core_merged.spice
CORE_SPLIT := build/extracted/da_core_split.spice
GROUND_RECORD := build/layout/da_core.ground.json
GROUND_BUILT := build/ground/da_core_ground.sp
GROUND_NETLIST := benches/ground/da_core_ground.sp

.PHONY: all check venv test tables netlists sim sp-cases signoff crossings ground-sweep gate-resistance model-spread plots datasheet layout extracted ground ground-netlist layout-png place-core clean

# The check reads every configuration and limits file; the core is drawn, abstracted and extracted from its script
all: check layout extracted ground

check:
	for config in $(wildcard signoff/*.toml); do \
	  signoff validate $$config || exit 1; \
	done

# drawn core and its abstract
layout: $(CORE_GDS) $(CORE_LEF)

$(LAYOUT_LIB)/.gdstk-$(GDSTK_VERSION):
	rm -rf $(LAYOUT_LIB)
	$(PYTHON_EXE) -m pip install -q --disable-pip-version-check --target $(LAYOUT_LIB) gdstk==$(GDSTK_VERSION)
	touch $@

$(CORE_GDS): layout/da_core.py circuits/da_core.sp circuits/da_cell.sp circuits/cascode_bias.sp circuits/mirror_bias.sp circuits/ibias_clamp.sp circuits/termination.sp $(LAYOUT_LIB)/.gdstk-$(GDSTK_VERSION)
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp PYTHONPATH=$(LAYOUT_LIB) $(PYTHON_EXE) layout/da_core.py

$(CORE_LEF): $(CORE_GDS) layout/lef.py $(LAYOUT_LIB)/.gdstk-$(GDSTK_VERSION)
	PYTHONPATH=$(LAYOUT_LIB) $(PYTHON_EXE) layout/lef.py $(CORE_GDS) $@

# extracted core, its fingers merged for the amplifier's benches, and its ground split by return
extracted: $(CORE_MERGED) $(CORE_SPLIT)

$(CORE_EXTRACTED): $(CORE_GDS) signoff/da_core.toml
	signoff extract signoff/da_core.toml da_core

$(CORE_MERGED): $(CORE_EXTRACTED) scripts/merge_fingers.py | venv
	$(PYTHON) scripts/merge_fingers.py $(CORE_EXTRACTED) $(CORE_MERGED)

$(CORE_SPLIT): $(CORE_MERGED) $(GROUND_RECORD) scripts/split_ground.py ladder/ground.py | venv
	$(PYTHON) scripts/split_ground.py $(CORE_MERGED) $(GROUND_RECORD) $@

# The layout script writes the ground record with the GDS
$(GROUND_RECORD): $(CORE_GDS)

# ground network of the drawn core; signoff compares the committed copy with the one built here
ground: $(GROUND_BUILT)

$(GROUND_BUILT): $(GROUND_RECORD) scripts/ground_network.py ladder/ground.py ladder/inductance.py | venv
	$(PYTHON) scripts/ground_network.py $(GROUND_RECORD) $@

# rewrite the committed copy after a change of the layout, or in a copy of the project that plants a layout fault
ground-netlist: $(GROUND_BUILT)
	cp $(GROUND_BUILT) $(GROUND_NETLIST)

# core's LEF placed by OpenROAD in a small floorplan, outside CI
place-core: $(CORE_LEF)
	CORE_LEF=$(CORE_LEF) OUT_DIR=build/place_core openroad -exit -no_init -no_splash scripts/place_core.tcl

# picture of the drawn core for the docs
layout-png: venv $(CORE_GDS)
	$(PYTHON) layout/plot_da_core.py $(CORE_GDS) doc/da_core_layout.png

# Rebuild the venv when it is missing, broken or installed from another requirements.txt
venv:
	@if cmp -s requirements.txt $(VENV)/requirements.txt && $(PYTHON) -c "" 2>/dev/null; then \
	  echo "make: $(VENV) is up to date with requirements.txt"; \
	else \
	  echo "make: creating $(VENV) from requirements.txt"; \
	  rm -rf $(VENV) && \
	  $(SYSTEM_PYTHON) -m venv $(VENV) && \
	  $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt && \
	  cp requirements.txt $(VENV)/requirements.txt; \
	fi

test: venv layout
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# gm/ID and fT tables at every corner
tables: venv
	mkdir -p build/gmid
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) gmid --corner $$corner || exit 1; \
	  cp $(SIM_DIR).gmid/spec/gmid/$$corner/gmid.dat build/gmid/$$corner.dat || exit 1; \
	done
	$(PYTHON) scripts/gmid_table.py build/gmid doc

# bench-local variants of the circuits, committed under benches/netlists
netlists: venv
	$(PYTHON) scripts/bench_netlists.py

# amplifier at typical, with its S-parameter plot
sim: venv extracted
	signoff sim $(CONFIG) sp --corner tt --samples 0
	$(PYTHON) scripts/plot_sp.py $(SIM_DIR).sp/spec/sp/tt/pearl_ladder.s2p doc/sparams_tt.png

# sp bench at four corners, copied into tests/cases for the scikit-rf test
sp-cases: venv extracted
	$(PYTHON) scripts/sp_cases.py

# every configuration in signoff/, all of them even after a failure
signoff: venv layout extracted
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# corner crossings outside CI, recorded in doc/crossings.md
crossings: venv extracted
	$(PYTHON) scripts/crossings.py

# K, delta, S21 and S12 against each end's and the common ground inductance at every corner, outside CI,
# recorded in doc/ground_sweep.md
ground-sweep: venv extracted
	$(PYTHON) scripts/ground_sweep.py

# model's S21 spread at 12 GHz against 30 transistor samples, outside CI, recorded in doc/model_spread.md
model-spread: venv extracted
	$(PYTHON) scripts/model_spread.py

# sp at slow_hot with the drawn gate resistance in every gain-cell gate, outside CI
gate-resistance: venv extracted
	$(PYTHON) scripts/gate_resistance.py --corner slow_hot

# datasheet plots from the last run of signoff/pearl_ladder.toml
plots: venv
	$(PYTHON) scripts/plot_datasheet.py

# datasheet tables from the last sign-off run; the prose is in doc/datasheet_template.md
datasheet: venv
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
