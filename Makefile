# =============================================================================
# Makefile : Chevlo simulation, tests and sign-off
# =============================================================================

PYTHON       ?= python3
SIGNOFF      ?= signoff
CONFIG       := signoff/chevlo.toml
CONFIGS      := $(wildcard signoff/*.toml)
RUNS         := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(RUNS))

BENCH        ?= dc
CORNER       ?= tt

# sim and mc default to different sample counts, so SAMPLES is set per
# target only when neither the command line nor the environment gives it
ifeq ($(origin SAMPLES),undefined)
sim: SAMPLES = 0
mc:  SAMPLES = 30
endif

.PHONY: deps sim mc quiet layout merged model test pytest signoff $(SIGNOFF_RUNS) signoff-drawn pending profile size compare datasheet tables curves model-records model-agreement start-1ms trim-cells clean

# --- Python packages ---------------------------------------------------------------------
# Every target that runs Python installs requirements.txt first, into the
# interpreter that PYTHON names. The variable keeps pip's warning for root quiet
# and is ignored by a pip too old to know it.
deps:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# --- One bench at one corner, the dc bench at typical by default ----------------------
sim mc: merged trim-cells
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# --- Step with the booster quiet, a diagnostic recorded in the README ---------------
quiet: merged trim-cells
	$(SIGNOFF) sim $(CONFIG) step_quiet --corner $(CORNER) --samples 0

# --- Layout -------------------------------------------------------------------------
# The core cells first, then the leaf blocks, then the top cell that places
# them all and its LEF abstract.
LAYOUT_SCRIPTS := chevlo_layout chevlo_bias_layout chevlo_pass_layout chevlo_div_layout chevlo_top_layout

layout: deps
	for script in $(LAYOUT_SCRIPTS); do $(PYTHON) layout/$$script.py || exit 1; done

# --- Extracted blocks with parallel fingers merged ------------------------------------
# The whole circuit's configuration simulates these through each cell's
# extracted key, so they are built after the layout and before any run.
merged: layout
	$(PYTHON) layout/chevlo_merge.py

# --- Trim register as kit cells, for the benches that place the top cell ------------
# Yosys maps the RTL onto the kit's cells at tt, and spice.py writes the mapped
# netlist as one subcircuit followed by the kit's own subcircuits of the cells used.
TRIM_CELLS   := build/trim/chevlo_trim_cells.sp
TRIM_JSON    := build/trim/chevlo_trim.json
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

trim-cells: $(TRIM_CELLS)

$(TRIM_CELLS): trim/rtl/chevlo_trim.sv trim/cells/synth.tcl trim/cells/spice.py
	mkdir -p build/trim
	TRIM_RTL=trim/rtl/chevlo_trim.sv TRIM_JSON=$(TRIM_JSON) \
	  TRIM_LIBERTY=$(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	  yosys -q -l build/trim/yosys.log -c trim/cells/synth.tcl
	$(PYTHON) trim/cells/spice.py $(TRIM_JSON) $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@

# --- Verilog-A model, compiled to OSDI -----------------------------------------------
model: build/model/chevlo.osdi

build/model/chevlo.osdi: model/chevlo.va
	mkdir -p build/model
	openvaf model/chevlo.va -o $@

# --- Tests and sign-off ------------------------------------------------------------------
# test runs pytest, the whole circuit's configuration on every core and the
# drawn blocks' configurations one after another on DRAWN_JOBS cores, side by
# side. Every configuration started at once with a job a core ran about 35
# processes on 8 cores for the first ten minutes, and a run of 24 decks took
# 28 % more CPU time that way than 8 at a time. Each job's output is printed
# whole when it ends.
# the booster's configuration, the longest, goes first
DRAWN_RUNS := $(filter signoff-chevlo_comp,$(SIGNOFF_RUNS)) $(filter-out signoff-chevlo signoff-chevlo_comp,$(SIGNOFF_RUNS))
DRAWN_JOBS ?= 2

test:
	$(MAKE) -j 3 --output-sync=target pytest signoff-chevlo signoff-drawn

# pytest exits 5 when it collects nothing, which must fail too
pytest: deps
	$(PYTHON) -m pytest -q -rx tests

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: merged model trim-cells
	@echo "== signoff run signoff/$*.toml"
	$(SIGNOFF) run signoff/$*.toml

# every drawn configuration runs even after one fails, and the target fails
# if any did
signoff-drawn: merged model trim-cells
	@status=0; for run in $(DRAWN_RUNS:signoff-%=%); do \
	  echo "== signoff run signoff/$$run.toml"; \
	  $(SIGNOFF) run signoff/$$run.toml -j $(DRAWN_JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# --- Datasheet curves and tables ----------------------------------------------------------
# tables reads the reports that signoff run leaves in build/signoff. RUN_COMMIT
# names the commit of the run's circuits when it is not HEAD, and the script
# refuses a commit whose files differ from the report's inputs.
DATASHEET := build/datasheet
RUN_COMMIT ?= HEAD

# signoff sim exits 1 when a row is missed, and the curves still show such a
# run, so only its other exit codes stop the target. The script refuses a run
# that gave no figure.
MISSED_OK := || [ $$? -eq 1 ]

datasheet: merged trim-cells
	$(SIGNOFF) sim $(CONFIG) step --corner tt,ss_cold,ff_hot --at vdd=1.6 --samples 0 --out $(DATASHEET)/step -j 3 $(MISSED_OK)
	$(SIGNOFF) sim $(CONFIG) low_step --corner tt,ss_cold,ff_hot --at vdd=1.6 --samples 0 --out $(DATASHEET)/low_step -j 3 $(MISSED_OK)
	$(SIGNOFF) sim $(CONFIG) step_pulse --corner tt,ss_cold,ff_hot --at vdd=1.6 --samples 0 --out $(DATASHEET)/step_pulse -j 3 $(MISSED_OK)
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0 --out $(DATASHEET)/loop -j 3 $(MISSED_OK)
	$(SIGNOFF) sim $(CONFIG) psr --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out $(DATASHEET)/psr -j 3 $(MISSED_OK)
	$(SIGNOFF) sim $(CONFIG) start --corner tt --samples 0 --out $(DATASHEET)/start -j 3 $(MISSED_OK)
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --samples 0 --out $(DATASHEET)/dc -j 3 $(MISSED_OK)
	$(PYTHON) doc/datasheet.py figures --runs $(DATASHEET)

tables: deps
	$(PYTHON) doc/datasheet.py tables --reports build/signoff --commit $(RUN_COMMIT)

# curves draws the same curves as datasheet from the folders that signoff run
# left in build/signoff/chevlo, so tables and curves come from one run.
curves: deps
	$(PYTHON) doc/datasheet.py figures --runs build/signoff/chevlo --signoff $(RUN_COMMIT)

# --- Model records, fitted at tt and three temperatures ----------------------------------
# The model bench fits the model at each temperature, and model.records sweeps
# the load step, the supply rejection and the output against the trim code on
# the fitted model alone. One bench at a time, because each runs six ngspice
# processes of its own.
model-records: merged model trim-cells
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=-40,27,105 --samples 0 --out build/model_records -j 1 $(MISSED_OK)
	$(PYTHON) -m model.records --runs build/model_records/spec/model

# --- Model against the transistors at every corner -----------------------------------------
# The model bench fitted and run at each corner, one corner at a time, and the
# datasheet's agreement table generated from the runs' logs. A missed row still
# gives its table, so only the other exit codes of signoff sim stop the target.
AGREEMENT := build/model_agreement

model-agreement: merged model trim-cells
	for corner in tt ss_cold ss_hot ff_hot; do \
	  rm -rf $(AGREEMENT)/$$corner; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out $(AGREEMENT)/$$corner -j 1 \
	    || [ $$? -eq 1 ] || exit 1; \
	done
	$(PYTHON) doc/datasheet.py agreement --runs $(AGREEMENT) --commit $(RUN_COMMIT)

# --- Whole circuit's 1 ms input ramp, recorded in benches/records ----------------------
# A run takes 15 to 45 minutes, too long for the sign-off, whose brownout bench
# runs the bias and the trim register's cells alone on the same ramp.
START_1MS := build/start_1ms

start-1ms: merged trim-cells
	rm -rf $(START_1MS)
	$(SIGNOFF) sim $(CONFIG) start --corner tt,ss_cold,ss_hot,ff_hot --at tramp=1m --samples 0 --out $(START_1MS) -j 8 $(MISSED_OK)
	$(PYTHON) benches/start_record.py --runs $(START_1MS)/spec/start --commit $$(git rev-parse --short $(RUN_COMMIT))

# --- Sizing run, recorded under sizing/runs ------------------------------------------
size: deps
	$(PYTHON) -m sizing run sizing/chevlo.toml
	$(PYTHON) -m sizing apply sizing/runs/chevlo/final.json

# --- Sizing method against Nelder-Mead, recorded under sizing/runs/compare ----------
compare: deps
	$(PYTHON) -m sizing compare sizing/booster.toml

clean:
	rm -rf build .pytest_cache
