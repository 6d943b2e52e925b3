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

# Calibration at the typical corner, with its codes then held and read at
# -40 C and 85 C in the same run. Two samples side by side take 35 to 50
# minutes, so the target is kept out of all and test.
recal: all
	$(PYTHON) -m caldac.recal --out build/recal
	signoff sim build/recal/recal.toml recal --corner tt_1v80_27c --samples 2 -j 2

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
