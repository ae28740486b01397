# pearl-ladder build and sign-off

CONFIG := signoff/pearl_ladder.toml
CORNERS := tt slow_hot fast_cold slow_cold
PYTHON ?= python3
SIM_DIR := build/signoff/pearl_ladder.sim

.PHONY: all check test tables netlists sim signoff clean

# Nothing is compiled; the check reads every deck and configuration
all: check

check:
	signoff validate $(CONFIG)
	signoff validate signoff/pearl_ladder.limits.toml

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

# bench-local variants of the circuits, committed under benches/netlists
netlists:
	$(PYTHON) scripts/bench_netlists.py

# amplifier at typical, with its S-parameter plot
sim:
	signoff sim $(CONFIG) sp --corner tt --samples 0
	$(PYTHON) scripts/plot_sp.py $(SIM_DIR).sp/spec/sp/tt/pearl_ladder.s2p doc/sparams_tt.png

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
