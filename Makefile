# ==========================================================================
# Makefile  Build, benches and tests of the Ninrow macro
# ==========================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt_025C_1v80
JOBS    ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build gds kit-drc macro model logic flow energy test unit signoff pending blocks crossings plots idle-table clean

all: build gds

# --------------------------------------------------------------------------
# Generated sources
# --------------------------------------------------------------------------
# The replica's wiring is read from the extraction of the drawn array, so a
# change of the array reaches the replica and shows here as a changed file.
build: gds
	$(PYTHON) spice/gen_array.py
	$(PYTHON) benches/measure/pattern.py
	signoff extract signoff/ninrow_array.toml ninrow_array --out build/extract > /dev/null
	$(PYTHON) spice/gen_replica_wiring.py build/extracted/ninrow_array.spice
	git diff --exit-code -- spice/ninrow_array.sp spice/ninrow_replica_wiring.sp benches/stim || \
	    { echo "generated files differ from the committed ones"; exit 1; }

# --------------------------------------------------------------------------
# Layout of the cell array, written from its script every time
# --------------------------------------------------------------------------
gds:
	$(KLAYOUT_PYTHON) layout/ninrow_array.py build/layout/ninrow_array.gds

# The kit's sky130A.lydrc with its front-end rules on, which holds lvtn.4b
# (lvtn encloses every gate by 0.18 um); the sign-off's drc runs the kit's
# sky130A_mr.drc and Magic's rules, which have no such rule.
kit-drc: gds
	$(PYTHON) layout/kit_drc.py build/layout/ninrow_array.gds build/kit_drc

# --------------------------------------------------------------------------
# Main job: the macro writes and reads the checkerboard at typical
# --------------------------------------------------------------------------
macro: build gds
	signoff sim signoff/ninrow.toml checkerboard edge_rows read_access --corner $(CORNER) --out build/macro -j $(JOBS)

# --------------------------------------------------------------------------
# Model, trim search logic and its flow
# --------------------------------------------------------------------------
# The model bench characterises the blocks at one corner, runs the trim
# search on the model and compares its read access with the extracted macro.
model: gds
	signoff sim signoff/ninrow.toml model --corner $(CORNER) --out build/model -j 1

logic:
	signoff sim signoff/ninrow.toml logic --corner $(TT) --out build/logic -j 1

flow:
	signoff sim signoff/ninrow.toml flow --corner $(TT) --out build/flow -j 1

# --------------------------------------------------------------------------
# Block benches, each at the corners that its figures need
# --------------------------------------------------------------------------
TT    := tt_025C_1v80
SS    := ss_n40C_1v62
FF    := ff_125C_1v98
FS    := fs_n40C_1v62
SF    := sf_125C_1v98
ALL   := $(TT) $(SS) $(FF) $(FS) $(SF)
COLD  := $(TT) $(SS) $(FS)
BLOCK_RUNS := bitcell_k:$(FF):vdd=1.8 \
              $(foreach c,$(TT) $(SS) $(FS),vcell_switch:$(c)) vcell_switch:$(FF):vdd=1.8 \
              $(foreach c,$(ALL),precharge_level:$(c) sa_decision:$(c) replica_trip:$(c)) \
              $(foreach c,$(COLD),write_imbalance:$(c) replica_taps:$(c) control_timing:$(c)) \
              no_vddl:$(TT) no_vddl:$(SS) \
              sa_offset:$(SS) sa_offset:$(FF)

blocks: gds
	@mkdir -p build/blocks
	@for run in $(BLOCK_RUNS); do \
	    IFS=: read -r bench corner at <<< "$$run"; \
	    out=build/blocks/$$bench.$$corner$${at:+.$$at}; \
	    echo "== $$bench $$corner $$at"; \
	    signoff sim signoff/ninrow.toml $$bench --corner $$corner $${at:+--at $$at} --out $$out -j 1 \
	        > $$out.txt 2>&1 || echo "   run failed, see $$out.txt"; \
	    grep -E "^$$bench " $$out.txt | head -1; \
	done

# --------------------------------------------------------------------------
# Energy of a write and read pair by block and net, at typical
# --------------------------------------------------------------------------
energy: gds
	signoff sim signoff/ninrow.toml energy --corner $(TT) --out build/energy -j 1

# --------------------------------------------------------------------------
# Block benches at the crossing corners, recorded
# --------------------------------------------------------------------------
# The crossing corners are those of their own configuration, outside
# signoff/, so that CI never runs them. --samples 0 runs hold_snm once on
# the nominal cell, without its mismatch rows.
CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_CORNERS := $(shell sed -n 's/^name *= *"\(.*\)"/\1/p' $(CROSSINGS_CONFIG))
CROSSINGS_BENCHES := bitcell_k hold_snm vcell_switch precharge_level write_imbalance \
                     sa_decision replica_trip control_timing decoder
CROSSINGS_RECORD  := doc/crossings.rst

crossings: gds
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@git describe --always --dirty > build/crossings/tree.txt 2>/dev/null || echo unknown > build/crossings/tree.txt
	@for bench in $(CROSSINGS_BENCHES); do \
	    for corner in $(CROSSINGS_CORNERS); do \
	        out=build/crossings/$$bench.$$corner; \
	        echo "== $$bench $$corner"; \
	        start=$$SECONDS; \
	        signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 --out $$out -j 1 \
	            > $$out.txt 2>&1; \
	        echo "crossings: exit $$? after $$((SECONDS - start)) s" >> $$out.txt; \
	        tail -n 1 $$out.txt; \
	    done; \
	done
	$(PYTHON) benches/measure/crossings.py $(CROSSINGS_CONFIG) build/crossings $(CROSSINGS_RECORD)

# --------------------------------------------------------------------------
# Idle power from a settled start against the model, recorded
# --------------------------------------------------------------------------
# Every locked corner at 25 C and at 125 C, each run about 1.3 minutes of
# one thread at tt 25 C and at ff 125 C.
IDLE_TEMPS  := 25 125
IDLE_RECORD := doc/idle_power.rst

idle-table: gds
	@rm -rf build/idle
	@mkdir -p build/idle
	@for corner in $(ALL); do \
	    for temp in $(IDLE_TEMPS); do \
	        out=build/idle/$$corner.t$$temp; \
	        echo "== idle_settled $$corner $$temp C"; \
	        signoff sim signoff/ninrow.toml idle_settled --corner $$corner --at temp=$$temp --out $$out -j 1 \
	            > $$out.txt 2>&1 || echo "   run failed, see $$out.txt"; \
	    done; \
	done
	$(PYTHON) benches/measure/idle_table.py signoff/ninrow.limits.toml build/idle $(IDLE_RECORD)

# --------------------------------------------------------------------------
# Plots of the datasheet, drawn from their own runs
# --------------------------------------------------------------------------
# Needs matplotlib. The idle power comes from the model's leakage runs, the
# read and write from the extracted macro at the trimmed code.
PLOT_TEMPS := -40 0 25 55 85 125

plots: gds
	signoff sim signoff/ninrow.toml read_access --corner $(SS) --out build/plots/read_access -j 1
	for t in $(PLOT_TEMPS); do \
	    signoff sim benches/plots.toml idle_model --corner $(TT) --at temp=$$t --out build/plots/idle_tt_$$t -j 1 || exit 1; \
	    signoff sim benches/plots.toml idle_model --corner $(FF) --at vdd=1.8 --at temp=$$t --out build/plots/idle_ff_$$t -j 1 || exit 1; \
	done
	for t in -40 125; do \
	    signoff sim signoff/ninrow.toml hold_snm --corner $(TT) --samples 0 --at temp=$$t --out build/plots/hold_$$t -j 1 || exit 1; \
	done
	$(PYTHON) doc/plots/plot_datasheet.py build/plots doc/plots

# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------
test: build unit kit-drc signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
