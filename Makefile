# pearl-ladder build and sign-off

CONFIG := signoff/pearl_ladder.toml
CORNERS := tt slow_hot fast_cold slow_cold
PYTHON ?= python3
SIM_DIR := build/signoff/pearl_ladder.sim

# The layout runs in the kit's Python, which has KLayout but not gdstk
PYTHON_EXE ?= python3
GDSTK_VERSION := 1.0.2
LAYOUT_LIB := build/layout/python
CORE_GDS := build/layout/da_core.gds

.PHONY: all check test tables sim signoff layout layout-png clean

# The check reads every deck and configuration; the core's GDS is drawn from its script
all: check layout

check:
	signoff validate $(CONFIG)
	signoff validate signoff/pearl_ladder.limits.toml
	signoff validate signoff/da_core.toml
	signoff validate signoff/da_core.limits.toml

# drawn core
layout: $(CORE_GDS)

$(LAYOUT_LIB)/.gdstk-$(GDSTK_VERSION):
	rm -rf $(LAYOUT_LIB)
	$(PYTHON_EXE) -m pip install -q --disable-pip-version-check --target $(LAYOUT_LIB) gdstk==$(GDSTK_VERSION)
	touch $@

$(CORE_GDS): layout/da_core.py circuits/da_core.sp circuits/da_cell.sp circuits/cascode_bias.sp circuits/mirror_bias.sp circuits/termination.sp $(LAYOUT_LIB)/.gdstk-$(GDSTK_VERSION)
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp PYTHONPATH=$(LAYOUT_LIB) $(PYTHON_EXE) layout/da_core.py

# picture of the drawn core for the docs
layout-png: $(CORE_GDS)
	$(PYTHON) layout/plot_da_core.py $(CORE_GDS) doc/da_core_layout.png

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# gm/ID and fT tables at every corner
tables:
	mkdir -p build/gmid
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) gmid --corner $$corner || exit 1; \
	  cp $(SIM_DIR).gmid/spec/gmid/$$corner/gmid.dat build/gmid/$$corner.dat || exit 1; \
	done
	$(PYTHON) scripts/gmid_table.py build/gmid doc

# amplifier at typical, with its S-parameter plot
sim:
	signoff sim $(CONFIG) sp --corner tt --samples 0
	$(PYTHON) scripts/plot_sp.py $(SIM_DIR).sp/spec/sp/tt/pearl_ladder.s2p doc/sparams_tt.png

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
