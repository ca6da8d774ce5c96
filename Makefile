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
CILT_TESTS ?= ON

PACKAGES := cmake g++ make rsync libcli11-dev nlohmann-json3-dev libfmt-dev libpugixml-dev catch2

.PHONY: all deps tool library lef extract char lib test keeper verilog route block sta pipe drc lvs signoff clean kit flow

SHELL := /bin/bash

all: deps library char route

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

flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder"; exit 1; }

# ----------------------------------------------------------------------
# Tool and library
# ----------------------------------------------------------------------

# CILT_TESTS=OFF builds the tool alone, as the planted-fault copies need it
tool:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release -DCILT_TESTS=$(CILT_TESTS)
	cmake --build $(CMAKE_DIR) -j $(JOBS)

library: tool kit
	$(CILT) gen --all --gds-dir $(BUILD)/gds --lef-dir $(BUILD)/lef

# copy the freshly written LEF over the committed views
lef: library
	cp $(BUILD)/lef/*.lef lef/

# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

LOGIC_CELLS := INV_X1 INV_X4 BUF_X2 TIEHL XOR2 C2 LEDRLAT LEDRENC LEDRXOR LEDRLATR

DRAWN     := $(LOGIC_CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(LOGIC_CELLS:%=$(BUILD)/extracted/%.spice)

# the netlists that signoff simulates, and the Liberty of both corners from them
extract: $(EXTRACTED)

# A netlist is extracted again only when its layout or the configuration
# is newer, and the layout is drawn again only when cilt was relinked,
# so the tests reuse what the build stage made. The empty recipe lets make
# compare cilt's time after the tool target has run.
$(CILT) $(CMAKE_DIR)/bin/cilt_tests: tool ;

$(DRAWN) &: $(CILT)
	$(MAKE) --no-print-directory library

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(CONFIG)
	signoff extract $(CONFIG) $*

char: extract
	$(CILT) char --all --corners typ,slow --lib-dir $(BUILD)/lib --runs $(BUILD)/char --jobs $(JOBS)

# copy the fresh Liberty over the committed views, and the specify blocks from it
lib: char
	cp $(BUILD)/lib/*.lib lib/
	$(CILT) specify --lib lib/cilt_typ.lib --models cells

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

TEST_BINARY  := $(CMAKE_DIR)/bin/cilt_tests
KEEPER_CELLS := C2 LEDRLAT LEDRENC LEDRXOR LEDRLATR
TEST_PARTS   := unit-tests script-tests verilog keeper

.PHONY: unit-tests script-tests

# The four parts run side by side in a make of JOBS slots. -k runs every
# part when one fails, and each Python part takes a token of the
# jobserver for every run beyond its first, so the parts share JOBS cores.
test:
	$(MAKE) --no-print-directory -j $(JOBS) -k --output-sync=target $(TEST_PARTS)

unit-tests: $(TEST_BINARY)
	$(TEST_BINARY) --rng-seed 1

script-tests: $(CILT) $(EXTRACTED)
	cd tests/scripts && CILT=$(CURDIR)/$(CILT) $(PYTHON_EXE) run_tests.py --jobs $(JOBS) \
	  --times $(CURDIR)/$(BUILD)/test_times.tsv

# pipe4 on the Verilog models: token order, one-wire steps, queueing;
# ledr_ser8 with the models' path delays: PRBS7, power-up flush, random
# handshakes; LEDRENC's model on the LEDR paper's stream and random bits
MODELS := $(foreach cell,$(LOGIC_CELLS),cells/$(cell)/$(cell).v)

verilog:
	mkdir -p $(BUILD)/verilog
	iverilog -g2012 -o $(BUILD)/verilog/pipe4_tb.vvp tests/verilog/pipe4_tb.v blocks/pipe4/pipe4.v $(MODELS)
	vvp -n $(BUILD)/verilog/pipe4_tb.vvp
	iverilog -g2012 -gspecify -o $(BUILD)/verilog/ledr_ser8_tb.vvp tests/verilog/ledr_ser8_tb.v \
	  blocks/ledr_ser8/ledr_ser8.v $(MODELS)
	vvp -n $(BUILD)/verilog/ledr_ser8_tb.vvp +case=prbs
	vvp -n $(BUILD)/verilog/ledr_ser8_tb.vvp +case=startup
	vvp -n $(BUILD)/verilog/ledr_ser8_tb.vvp +case=random
	iverilog -g2012 -o $(BUILD)/verilog/encoding_tb.vvp tests/verilog/encoding_tb.v cells/LEDRENC/LEDRENC.v
	vvp -n $(BUILD)/verilog/encoding_tb.vvp

# keeper flip and hold at 20 corner points, on the netlists that signoff
# extracts, every cell's corners in one pool
keeper: $(KEEPER_CELLS:%=$(BUILD)/extracted/%.spice)
	$(PYTHON_EXE) tests/scripts/keeper_sweep.py $(foreach cell,$(KEEPER_CELLS),$(BUILD)/extracted/$(cell).spice --cell $(cell)) \
	  --workers $(JOBS) --out $(BUILD)/keeper_sweep

# ----------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------

# ledr_ser8 is the block that signoff judges; make route BLOCK=pipe4
# still routes the first pipeline
BLOCK       ?= ledr_ser8
BLOCK_DIR   := $(BUILD)/block/$(BLOCK)
BLOCK_CELLS := INV_X1 INV_X4 BUF_X2 TIEHL TAP FILL1 FILL4 C2 XOR2 LEDRLAT LEDRENC LEDRXOR LEDRLATR

# place, route and fill, then stream the GDS
route: library flow
	mkdir -p $(BLOCK_DIR)
	BLOCK=$(BLOCK) BLOCK_DIR=$(BLOCK_DIR) JOBS=$(JOBS) openroad -exit -no_init blocks/flow.tcl 2>&1 | tee $(BLOCK_DIR)/flow.log; \
	  test $${PIPESTATUS[0]} -eq 0
	$(PYTHON_EXE) blocks/stream.py $(BLOCK_DIR)/$(BLOCK).def $(BLOCK_DIR)/$(BLOCK).gds \
	  --lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef --lef lef/cilt_hv.lef \
	  $(foreach cell,$(BLOCK_CELLS),--lef lef/$(cell).lef) --cells $(BUILD)/gds

# the routed block, then its DRC and LVS
block: route
	signoff run $(CONFIG) --only routed

# forward and completion paths of the block at both corners
sta:
	for corner in typ slow; do LIB=lib/cilt_$$corner.lib sta -exit blocks/$(BLOCK)/sta.tcl || exit 1; done

# ----------------------------------------------------------------------
# PTDR1 cycle
# ----------------------------------------------------------------------

PIPE_CELLS := LEDRLAT XOR2 INV_X1

# pipe4 and pipe8 at both corners, then the Liberty and OpenSTA predictions
pipe: $(CILT) $(PIPE_CELLS:%=$(BUILD)/extracted/%.spice)
	for stages in 4 8; do $(CILT) pipe --stages $$stages --measure --jobs $(JOBS) --runs $(BUILD)/pipe || exit 1; done
	for stages in 4 8; do for corner in typ slow; do \
	  $(PYTHON_EXE) blocks/ptdr1/liberty.py $(BUILD)/pipe/pipe$${stages}_$$corner.figures lib/cilt_$$corner.lib || exit 1; \
	done; done
	for corner in typ slow; do LIB=lib/cilt_$$corner.lib OUT=$(BUILD)/ptdr1_sta sta -exit blocks/ptdr1/sta.tcl || exit 1; done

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
