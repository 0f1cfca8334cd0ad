# ----------------------------------------------------------------------------
# Makefile    Taigate results, layout, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON    ?= python3
KLAYOUT   ?= $(or $(PYTHON_EXE),python3)
MAIN      := signoff/taigate.toml
CORE      := signoff/taigate_core.toml
CROSSINGS := crossings/taigate_crossings.toml
GDS       := build/layout/taigate_core.gds
OSDI      := build/model/taigate_lna.osdi

# signoff writes the same settings into its own start-up file; this one
# serves decks run by hand
export SPICE_USERINIT_DIR := $(CURDIR)/spice

.PHONY: typical rf tran iip3 stress model_bench trim_bank interstage production corners \
        crossings layout layout_plot model plots test check clean

# ============================================================================
# Typical results
# ============================================================================

typical: rf tran iip3 stress

rf tran iip3 stress trim_bank interstage production: layout
	signoff sim $(MAIN) $@ --corner tt --samples 0

# every corner and the mismatch samples of one bench, e.g. make corners BENCH=rf
BENCH ?= rf
corners: layout
	signoff sim $(MAIN) $(BENCH)

# each block's shortest testbench once at every crossing, outside CI
CROSSING_BENCHES := rf tran stress trim_bank interstage
crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --samples 0 > build/crossings/$$bench.log 2>&1; \
		grep '^row' build/crossings/$$bench.log; \
	done

# ============================================================================
# Layout
# ============================================================================

layout: $(GDS)

$(GDS): layout/taigate_core.py
	$(KLAYOUT) layout/taigate_core.py

layout_plot: layout
	$(KLAYOUT) layout/plot.py $(GDS) doc/figures/taigate_core_layout.png

# S-parameter figure of README.md, from the tt run of the rf testbench
plots: rf
	$(PYTHON) -m taigate.plots build/signoff/taigate.sim.rf/spec/rf/tt doc/figures/sparameters_tt.png

# ============================================================================
# Model
# ============================================================================

model: $(OSDI)

$(OSDI): model/taigate_lna.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the model testbench at tt
model_bench: layout model
	signoff sim $(MAIN) model --corner tt --samples 0

# ============================================================================
# Tests and sign-off
# ============================================================================

test:
	$(PYTHON) -m pytest -q tests

# The core's own configuration runs with -j 1, so that KLayout's DRC
# takes one thread.
check: layout model test
	@echo "== signoff run $(MAIN)"
	signoff run $(MAIN)
	@echo "== signoff run $(CORE) -j 1"
	signoff run $(CORE) -j 1

clean:
	rm -rf build spec
