# ----------------------------------------------------------------------------
# Makefile    Taigate results, layout, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON      ?= python3
KLAYOUT     ?= $(or $(PYTHON_EXE),python3)
MAIN        := signoff/taigate.toml
CORE        := signoff/taigate_core.toml
CROSSINGS   := crossings/taigate_crossings.toml
GDS         := build/layout/taigate_core.gds
LEF         := build/layout/taigate_core.lef
MAGIC       := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OSDI        := build/model/taigate_lna.osdi
RF_RUNS     := build/signoff/taigate.sim.rf/spec/rf
SUPPLY_RUNS := build/signoff/taigate_core.sim.core_bias/spec/core_bias
SUPPLIES    := 1.62,1.71,1.8,1.89,1.98
SIGNED      := build/signoff/taigate/spec
FIGURES     := doc/figures
CORNERS     := tt slow_hot slow_cold fast_cold

# signoff writes the same settings into its own start-up file; this one
# serves decks run by hand
export SPICE_USERINIT_DIR := $(CURDIR)/spice

.PHONY: typical rf tran iip3 stress model_bench trim_bank interstage production power corners \
        crossings rf_corners touchstone supply layout layout_plot model plots figures test \
        check clean

# ============================================================================
# Typical results
# ============================================================================

typical: rf tran iip3 stress model_bench production

rf tran iip3 stress trim_bank interstage production power: layout
	signoff sim $(MAIN) $@ --corner tt --samples 0

# the transistor two-tone run also fits and runs the model
iip3: model

# every corner and the mismatch samples of one bench, e.g. make corners BENCH=rf
BENCH ?= rf
corners: layout model
	signoff sim $(MAIN) $(BENCH)

# each block's shortest testbench once at every crossing, outside CI
JOBS ?= $(shell nproc)
CROSSING_BENCHES := rf tran stress trim_bank interstage power
crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --samples 0 -j $(JOBS) > build/crossings/$$bench.log 2>&1; \
		grep '^row' build/crossings/$$bench.log; \
	done

# ============================================================================
# Layout
# ============================================================================

layout: $(GDS) $(LEF)

$(GDS): layout/taigate_core.py
	$(KLAYOUT) layout/taigate_core.py

# Magic exits 0 even when it writes nothing, so an empty or missing LEF
# fails here.
$(LEF): $(GDS) layout/lef.tcl
	rm -f $@
	$(MAGIC) layout/lef.tcl > build/layout/lef.log 2>&1
	test -s $@

# The picture needs matplotlib besides KLayout's module.
layout_plot: layout
	$(PYTHON) layout/plot.py $(GDS) doc/figures/taigate_core_layout.png

# ============================================================================
# Touchstone files and datasheet figures
# ============================================================================

# A run of one corner clears the other corners' folders, so the files are
# made from this run of all four.
rf_corners: layout
	signoff sim $(MAIN) rf --samples 0 -j 2

touchstone: rf_corners
	$(PYTHON) -m taigate.views touchstone $(RF_RUNS) build/touchstone

# the core's idle current at every corner and supply, outside CI
supply: layout
	signoff sim $(CORE) core_bias --at vdd=$(SUPPLIES) -j 2

# The datasheet's figures and model table come from the runs of a whole
# signoff run, as CI makes it, and the supply sweep.
plots: layout model
	signoff run $(MAIN)
	$(MAKE) supply
	$(MAKE) figures

# draws the figures again from the runs in build/
figures:
	for corner in $(CORNERS); do \
		$(PYTHON) -m taigate.plots sparameters $(SIGNED)/rf/$$corner \
			$(FIGURES)/sparameters_$$corner.png || exit 1; \
	done
	$(PYTHON) -m taigate.plots noise $(SIGNED)/rf $(FIGURES)/noise_figure.png
	$(PYTHON) -m taigate.plots trim $(SIGNED)/rf $(FIGURES)/trim_steps.png
	$(PYTHON) -m taigate.plots iip3 $(SIGNED)/iip3/tt $(FIGURES)/two_tone_tt.png
	$(PYTHON) -m taigate.plots model $(SIGNED)/model $(FIGURES)/model_s21.png
	$(PYTHON) -m taigate.plots stability $(SIGNED)/rf $(FIGURES)/stability.png
	$(PYTHON) -m taigate.plots delay $(SIGNED)/rf $(FIGURES)/group_delay.png
	$(PYTHON) -m taigate.plots compression $(SIGNED)/stress $(FIGURES)/compression.png
	$(PYTHON) -m taigate.plots supply $(SUPPLY_RUNS) $(FIGURES)/supply_current.png
	$(PYTHON) -m taigate.tables model $(SIGNED)/model doc/model_parameters.rst
	$(PYTHON) -m taigate.tables corners $(SIGNED) doc/corner_table.rst
	$(PYTHON) -m taigate.tables rows build/signoff/taigate/report.json doc/limits_table.rst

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
