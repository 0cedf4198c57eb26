# ==========================================================================
# Makefile  Build, benches and tests of the Ninrow macro
# ==========================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt_025C_1v80
JOBS    ?= $(shell nproc)

.PHONY: all build macro test unit signoff pending blocks clean

all: build

# --------------------------------------------------------------------------
# Generated sources
# --------------------------------------------------------------------------
build:
	$(PYTHON) spice/gen_array.py
	$(PYTHON) benches/measure/pattern.py
	git diff --exit-code -- spice/ninrow_array.sp benches/stim || \
	    { echo "generated files differ from the committed ones"; exit 1; }

# --------------------------------------------------------------------------
# Main job: the macro writes and reads the checkerboard at typical
# --------------------------------------------------------------------------
macro: build
	signoff sim signoff/ninrow.toml checkerboard edge_rows read_access --corner $(CORNER) --out build/macro -j $(JOBS)

# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------
test: build unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
