# ------------------------------------------------------------------------------
# Makefile   build, characterise and sign off asterpad
# ------------------------------------------------------------------------------

CARGO   ?= cargo
JOBS    ?= $(shell nproc)
BUILD   := build
RELEASE := $(CARGO) run --quiet --release

CELLS := asterpad__inv_1 asterpad__tie_1 asterpad__tap_1 \
         asterpad__fill_1 asterpad__fill_2 asterpad__fill_4 asterpad__fill_8

.PHONY: all cells extract characterise compare test signoff check views clean

all: characterise compare

# ------------------------------------------------------------------------------
# Layout, abstracts and extraction
# ------------------------------------------------------------------------------

cells:
	$(RELEASE) -p cells --bin asterpad-cells -- --out $(BUILD)

extract: cells
	signoff extract signoff/asterpad.toml $(CELLS)

# ------------------------------------------------------------------------------
# Liberty, Verilog and the kit comparison
# ------------------------------------------------------------------------------

characterise: extract
	$(RELEASE) -p characterise --bin asterpad-characterise -- --jobs $(JOBS)

compare: extract
	$(RELEASE) -p characterise --bin asterpad-characterise -- compare

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(CARGO) test --release --workspace -- --test-threads=$(JOBS)

# Both configurations run whole, and the target fails when either fails
signoff: all
	status=0; \
	signoff run signoff/asterpad.toml || status=1; \
	signoff run signoff/asterpad_bank.toml || status=1; \
	exit $$status

check: test signoff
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
