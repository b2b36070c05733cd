# ---------------------------------------------------------------------------
# Makefile    Gumbal LNA benches, trim search and sign-off
# ---------------------------------------------------------------------------

CONFIG   := signoff/gumbal.toml
BENCHES  := ac noise power tran stab startup trim
PYTHON   ?= python3

.PHONY: all typical trim test check clean

all: typical

# ---------------------------------------------------------------------------
# Typical corner
# ---------------------------------------------------------------------------
typical:
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo
	@tclsh scripts/results.tcl $(BENCHES)

# ---------------------------------------------------------------------------
# Trim search at every corner and mismatch sample
# ---------------------------------------------------------------------------
trim:
	signoff sim $(CONFIG) trim

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# The verdict is the last line of the run. The pending list is printed
# either way, and SIGNOFF FAIL or SIGNOFF ERROR fails the target.
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "Pending (signoff/pending):"; \
	grep -v -e '^[[:space:]]*#' -e '^[[:space:]]*$$' signoff/pending; \
	exit $$status

clean:
	rm -rf build
