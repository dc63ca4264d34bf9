# ------------------------------------------------------------------------------
# Makefile   build, characterise and sign off asterpad
# ------------------------------------------------------------------------------

CARGO     ?= cargo
JOBS      ?= $(shell nproc)
BUILD     := build
RELEASE   := $(CARGO) run --quiet --release
CATALOGUE := $(RELEASE) -p cells --bin asterpad-cells -- --list

.PHONY: all cells extract characterise compare test signoff check views clean

all: characterise compare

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
