# ============================================================================
# Makefile  Pudrin set-up, main job and tests
# ============================================================================
VENV   := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

.PHONY: venv run nominal crossings sweep gds extract plots datasheet-plots flow test pytest signoff pending clean

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# element at typical through the sign-off tool: grid, trim, 32 states and their Touchstone files
# in build/run/spec/element/tt; the log is followed because signoff sim prints only at the end
RUN     := build/run
RUN_DIR := $(RUN)/spec/element/tt

run: venv extract
	@rm -rf $(RUN) $(RUN).log
	@signoff sim signoff/pudrin.toml element --corner tt --samples 0 --out $(RUN) >$(RUN).log 2>&1 & sim=$$!; \
	  tail -F -n +1 --pid=$$sim $(RUN_DIR)/command.log 2>/dev/null | grep --line-buffered '^element: '; \
	  wait $$sim; status=$$?; cat $(RUN).log; exit $$status

# nominal code table from the typical trim of the circuits at COMMIT
COMMIT ?= $(shell git rev-parse --short HEAD)
nominal: run
	$(PYTHON) -m pudrin.nominal $(RUN_DIR) --corner tt --commit $(COMMIT)

# shortest benches at the crossing corners, outside CI, into doc/crossings.md
crossings: venv
	$(PYTHON) -m pudrin.crossings --commit $(COMMIT)

# the 32 states from 26 to 30 GHz on the model built at typical, into doc/sweep.md and doc/sweep.png
sweep: venv extract
	signoff sim signoff/pudrin.toml model --corner tt --samples 0 --out build/sweep
	$(PYTHON) -m pudrin.sweep build/sweep/spec/model/tt --corner tt --commit $(COMMIT)

# drawn leaves, from their klayout.db scripts
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS      := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

gds: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<

# pictures of the drawn leaves in doc/, from the GDS just built
plots: gds
	$(PYTHON_EXE) doc/plot_layout.py pi_core drv_core dac7 bias vmid

# datasheet plots in doc/ from the run folders that signoff run signoff/pudrin.toml leaves
datasheet-plots: venv
	$(PYTHON) doc/plot_datasheet.py

# pi_core as signed off: Magic's extraction with each varactor unit's fingers merged; bias and
# vmid with each group of parallel fingers merged into one instance
extract: gds venv
	signoff extract signoff/pi_core.toml pi_core -D merged=
	signoff extract signoff/drv_core.toml drv_core
	signoff extract signoff/dac7.toml dac7
	signoff extract signoff/bias.toml bias -D merged=
	signoff extract signoff/vmid.toml vmid -D merged=
	$(PYTHON) -m pudrin.merge_fingers build/extracted/pi_core.spice cells/pi_core.spice build/rf/pi_core.spice
	$(PYTHON) -m pudrin.merge_parallel build/extracted/bias.spice build/rf/bias.spice
	$(PYTHON) -m pudrin.merge_parallel build/extracted/vmid.spice build/rf/vmid.spice

# pudrin_ctrl through the stock OpenROAD flow, timed at slow and fast
flow: venv
	$(PYTHON) -m pudrin.flow --local build/flow

# unit tests, the whole sign-off, then the open items
test: venv extract
	$(MAKE) --no-print-directory pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, the drawn leaves first; all are run before the verdict
CONFIGS := signoff/pi_core.toml signoff/drv_core.toml signoff/dac7.toml signoff/bias.toml signoff/vmid.toml signoff/pudrin.toml

signoff:
	@test "$(sort $(CONFIGS))" = "$(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))" || \
	  { echo "CONFIGS does not list every configuration in signoff/" >&2; exit 1; }
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
