# ------------------------------------------------------------------------------
# Makefile   build, characterise and sign off asterpad
# ------------------------------------------------------------------------------

CARGO     ?= cargo
JOBS      ?= $(shell nproc)
BUILD     := build
RELEASE   := $(CARGO) run --quiet --release
CATALOGUE := $(RELEASE) -p cells --bin asterpad-cells -- --list

# Routed block
BLOCK     := $(BUILD)/block
FLOW_WORK := $(BLOCK)/flow
RESULTS   := $(FLOW_WORK)/results/asterpad/asterpad_block/base
LOGS      := $(FLOW_WORK)/logs/asterpad/asterpad_block/base
TT_LIB    := $(BUILD)/lib/asterpad__tt_025C_3v30.lib
SS_LIB    := $(BUILD)/lib/asterpad__ss_100C_3v00.lib

.PHONY: all cells extract characterise compare leakage platform block timing picture test deck-check signoff check views clean

all: characterise compare leakage timing

# ------------------------------------------------------------------------------
# Layout, abstracts and extraction
# ------------------------------------------------------------------------------

cells:
	$(RELEASE) -p cells --bin asterpad-cells -- --out $(BUILD)

# Cell names from the catalogue
extract: cells
	@names="$$($(CATALOGUE))" || { echo "make extract: asterpad-cells --list failed" >&2; exit 1; }; \
	if [ -z "$$names" ]; then echo "make extract: asterpad-cells --list printed no cell" >&2; exit 1; fi; \
	echo signoff extract signoff/asterpad.toml $$names; \
	signoff extract signoff/asterpad.toml $$names

# ------------------------------------------------------------------------------
# Liberty, Verilog, the kit comparison and leakage
# ------------------------------------------------------------------------------

characterise: extract
	$(RELEASE) -p characterise --bin asterpad-characterise -- --jobs $(JOBS)

compare: extract
	$(RELEASE) -p characterise --bin asterpad-characterise -- compare

# Off and sleep current of every cell, one ngspice deck a corner
leakage: extract
	$(RELEASE) -p characterise --bin asterpad-characterise -- leakage --jobs $(JOBS) --out $(BUILD)/leakage

# ------------------------------------------------------------------------------
# Routed block through OpenROAD-flow-scripts
# ------------------------------------------------------------------------------

platform: characterise
	$(RELEASE) -p cells --bin asterpad-cells -- --platform $(BUILD)/platform --views $(BUILD) --liberty $(TT_LIB)

# The flow starts from an empty folder each time, so no stage is reused. The
# previous run's summary, timing and picture go with it, so that a failed run
# leaves none of them behind.
block: platform
	@test -n "$(FLOW_HOME)" || { echo "make block: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(FLOW_WORK) $(BLOCK)/flow.log $(BLOCK)/summary.txt $(BLOCK)/timing $(BLOCK)/routed_block.png
	mkdir -p $(BLOCK)
	python3 block/netlist.py > $(BLOCK)/asterpad_block.v
	@started=$$(date +%s); \
	echo "make block: OpenROAD-flow-scripts, log in $(BLOCK)/flow.log"; \
	if ! $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	        WORK_HOME=$(CURDIR)/$(FLOW_WORK) ASTERPAD_ROOT=$(CURDIR) ASTERPAD_BUILD=$(abspath $(BUILD)) \
	        NUM_CORES=$(JOBS) > $(BLOCK)/flow.log 2>&1; then \
	    tail -40 $(BLOCK)/flow.log; echo "make block: the flow failed" >&2; exit 1; \
	fi; \
	echo "make block: flow took $$(( $$(date +%s) - started )) s"
	ASTERPAD_RESULTS=$(RESULTS) ASTERPAD_LOGS=$(LOGS) openroad -exit -no_init block/summary.tcl > $(BLOCK)/summary.txt 2>&1 \
	    || { cat $(BLOCK)/summary.txt; exit 1; }
	sed -n '/^die/,$$p' $(BLOCK)/summary.txt

# OpenSTA at tt and ss with the routed SPEF
timing: block
	ASTERPAD_CORNER=tt ASTERPAD_LIBERTY=$(TT_LIB) ASTERPAD_RESULTS=$(RESULTS) ASTERPAD_TIMING=$(BLOCK)/timing \
	    sta -exit -no_init block/timing.tcl
	ASTERPAD_CORNER=ss ASTERPAD_LIBERTY=$(SS_LIB) ASTERPAD_RESULTS=$(RESULTS) ASTERPAD_TIMING=$(BLOCK)/timing \
	    sta -exit -no_init block/timing.tcl

# Picture for doc/routed_block.rst, from the flow's own image of the final block
picture: block
	convert $(FLOW_WORK)/reports/asterpad/asterpad_block/base/final_all.webp.png \
	    -resize 640x640 -colors 32 $(BLOCK)/routed_block.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(CARGO) test --release --workspace -- --test-threads=$(JOBS)

# gmin of every bench, and the reference bench once in plain ngspice
deck-check:
	$(RELEASE) -p study --bin asterpad-deck-check -- --reference benches/reference.sp --run-dir $(BUILD)/deck-check benches/*.sp

# Both configurations run whole, and the target fails when either fails
signoff: all
	status=0; \
	signoff run signoff/asterpad.toml || status=1; \
	signoff run signoff/asterpad_bank.toml || status=1; \
	exit $$status

check: test deck-check signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Committed views, copied from a build to be committed
# ------------------------------------------------------------------------------

views: all
	mkdir -p lef lib verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

clean:
	rm -rf $(BUILD) target
