# ==============================================================================
# Makefile : builds, tests and sign-off of caldac
# ==============================================================================

PYTHON ?= python3

.PHONY: all deps test whole netlists layout clean

all: deps logic stimuli layout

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

# Rewrites the committed array netlists and decks from their generator
netlists:
	$(PYTHON) spice/netlists.py

# Drawn cell array, rebuilt on every call since the script takes 2 s
layout:
	mkdir -p build/layout
	$(PYTHON) layout/cell_array.py build/layout/cell_array.gds

clean: clean-stimuli logic-clean
	rm -rf build
