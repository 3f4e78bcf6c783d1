# =============================================================================
# Makefile : Chevlo simulation, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/chevlo.toml
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

BENCH   ?= dc
CORNER  ?= tt

# sim and mc default to different sample counts, so SAMPLES is set per
# target only when neither the command line nor the environment gives it
ifeq ($(origin SAMPLES),undefined)
sim: SAMPLES = 0
mc:  SAMPLES = 30
endif

.PHONY: sim mc quiet layout test pytest signoff pending size compare clean

# --- One bench at one corner, the dc bench at typical by default ----------------------
sim mc: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# --- Step with the booster quiet, a diagnostic recorded in the README ---------------
quiet: layout
	$(SIGNOFF) sim $(CONFIG) step_quiet --corner $(CORNER) --samples 0

# --- Layout -------------------------------------------------------------------------
layout:
	$(PYTHON) layout/chevlo_layout.py

# --- Tests and sign-off ------------------------------------------------------------------
test: pytest signoff

# pytest exits 5 when it collects nothing, which must fail too
pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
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

# --- Sizing method against Nelder-Mead, recorded under sizing/runs/compare ----------
compare:
	$(PYTHON) -m sizing compare sizing/booster.toml

clean:
	rm -rf build .pytest_cache
