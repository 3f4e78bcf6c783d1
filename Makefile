# =============================================================================
# Makefile : Chevlo simulation, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test pytest signoff pending size clean

# --- Main job: whole circuit at typical ---------------------------------------------
sim:
	$(SIGNOFF) sim signoff/chevlo.toml dc --corner tt --samples 0

# --- Tests and sign-off ------------------------------------------------------------------
test: pytest signoff pending

# pytest exits 5 when it collects nothing, which must fail too
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# --- Sizing run, recorded under sizing/runs ------------------------------------------
size:
	$(PYTHON) -m sizing run sizing/chevlo.toml
	$(PYTHON) -m sizing apply sizing/runs/chevlo/final.json

clean:
	rm -rf build .pytest_cache
