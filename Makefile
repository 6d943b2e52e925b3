# ==============================================================================
# Makefile : builds, tests and sign-off of caldac
# ==============================================================================

PYTHON ?= python3

.PHONY: all deps test whole recal netlists layout extracted clean

all: deps logic stimuli layout extracted

# Packages from Debian and PyPI; pydsm builds against OpenBLAS
deps: build/deps.stamp

build/deps.stamp:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq libopenblas-dev patch >/dev/null
	$(PYTHON) -m pip install -q --root-user-action=ignore numpy scipy pytest pydsm klayout matplotlib
	mkdir -p build && touch $@

include rtl/logic.mk
include stimulus.mk

# Unit tests of the logic, stream and measurements
test: all
	$(PYTHON) -m pytest -q

# The whole DAC on transistors at the typical corner, figures printed
whole: all
	signoff sim signoff/caldac.toml whole --corner tt_1v80_27c

# Trims calibrated at each corner's own temperature and held at -40, 27 and
# 85 C, three mismatch samples a corner. A run holds three block
# characterisations of about 4 minutes, so the target is kept out of all and
# test. The three corners run side by side with three simulations each (nine
# runs of 0.7 GB on the machine's cores). A corner whose runs fail does not
# stop the others, and the summary lists every failed run.
RECAL_CORNERS = tt_1v80_27c ss_1v62_m40c ff_1v98_85c
RECAL_SIM     = signoff sim signoff/caldac.toml recal --samples 3

recal: extracted
	mkdir -p build/recal
	for corner in $(RECAL_CORNERS); do \
	    $(RECAL_SIM) --corner $$corner -j 3 --out build/recal/$$corner \
	        > build/recal/$$corner.log 2>&1 & \
	done; wait
	cat $(RECAL_CORNERS:%=build/recal/%.log)
	$(PYTHON) -m caldac.recal summary --out build/recal --samples 3 $(RECAL_CORNERS)

# Rewrites the committed array netlists and decks from their generator
netlists:
	$(PYTHON) spice/netlists.py

# Drawn cell array, rebuilt on every call since the script takes 2 s
layout:
	mkdir -p build/layout
	$(PYTHON) layout/cell_array.py build/layout/cell_array.gds

# Magic's extraction of the array with the n-well sidewalls added, the
# netlist that the benches simulate
extracted: layout
	signoff extract layout/magic.toml cell_array
	$(PYTHON) spice/well_sidewall.py build/layout/cell_array.gds build/extracted/cell_array.spice build/extracted/cell_array_wells.spice

clean: clean-stimuli logic-clean
	rm -rf build
