# ----------------------------------------------------------------------------
# Makefile    Taigate results, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/taigate.toml

.PHONY: typical rf tran iip3 trim_bank corners test check clean

# ============================================================================
# Typical results
# ============================================================================

typical: rf tran iip3

rf tran iip3 trim_bank:
	signoff sim $(MAIN) $@ --corner tt --samples 0

# every corner and the mismatch samples of one bench, e.g. make corners BENCH=rf
BENCH ?= rf
corners:
	signoff sim $(MAIN) $(BENCH)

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
