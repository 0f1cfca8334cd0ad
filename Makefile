# ----------------------------------------------------------------------------
# Makefile    Taigate results, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/taigate.toml

.PHONY: typical rf tran iip3 trim_bank interstage corners plots test check clean

# ============================================================================
# Typical results
# ============================================================================

typical: rf tran iip3

rf tran iip3 trim_bank interstage:
	signoff sim $(MAIN) $@ --corner tt --samples 0

# every corner and the mismatch samples of one bench, e.g. make corners BENCH=rf
BENCH ?= rf
corners:
	signoff sim $(MAIN) $(BENCH)

# S-parameter figure of README.md, from the tt run of the rf testbench
plots: rf
	$(PYTHON) -m taigate.plots build/signoff/taigate.sim.rf/spec/rf/tt doc/figures/sparameters_tt.png

# ============================================================================
# Tests and sign-off
# ============================================================================

test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
