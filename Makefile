# ======================================================================
# Makefile
# Build, draw, test and sign off the cilt library
# ======================================================================

BUILD      := build
CMAKE_DIR  := $(BUILD)/cmake
CILT       := $(CMAKE_DIR)/bin/cilt
PYTHON_EXE ?= python3
JOBS       ?= $(shell nproc)
CONFIG     := signoff/cilt.toml

PACKAGES := cmake g++ make rsync libcli11-dev nlohmann-json3-dev libfmt-dev libpugixml-dev catch2

.PHONY: all deps tool library lef test keeper drc lvs signoff clean kit

all: deps library

# ----------------------------------------------------------------------
# Packages
# ----------------------------------------------------------------------

deps:
	@missing=""; \
	for package in $(PACKAGES); do \
	  dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; \
	  sudo=""; [ "$$(id -u)" -eq 0 ] || sudo=sudo; \
	  DEBIAN_FRONTEND=noninteractive $$sudo apt-get install -y $$missing \
	    || { $$sudo apt-get update && DEBIAN_FRONTEND=noninteractive $$sudo apt-get install -y $$missing; }; \
	fi

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"; exit 1; }

# ----------------------------------------------------------------------
# Tool and library
# ----------------------------------------------------------------------

tool:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_DIR) -j $(JOBS)

library: tool kit
	$(CILT) gen --all --gds-dir $(BUILD)/gds --lef-dir $(BUILD)/lef

# copy the freshly written LEF over the committed views
lef: library
	cp $(BUILD)/lef/*.lef lef/

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: library
	$(CMAKE_DIR)/bin/cilt_tests --rng-seed 1
	cd tests/scripts && CILT=$(CURDIR)/$(CILT) $(PYTHON_EXE) -m unittest discover -p 'test_*.py' -v
	$(MAKE) --no-print-directory keeper

# keeper flip and hold at 20 corner points, on the netlists that signoff extracts
KEEPER_CELLS := C2 LEDRLAT

keeper: library
	signoff extract $(CONFIG) $(KEEPER_CELLS)
	for cell in $(KEEPER_CELLS); do \
	  $(PYTHON_EXE) tests/scripts/keeper_sweep.py $(BUILD)/extracted/$$cell.spice --cell $$cell \
	    --workers $(JOBS) --out $(BUILD)/keeper_sweep/$$cell || exit 1; \
	done

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

drc: library
	signoff run $(CONFIG) --only drc,abutment

lvs: library
	signoff run $(CONFIG) --only lvs

signoff: library
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
