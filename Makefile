# ------------------------------------------------------------------
# Makefile  set-up, library build, tests and sign-off
# ------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?= $(shell nproc)
CELLS   ?= cells/calibration.yaml
LIBRARY := $(basename $(notdir $(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DISABLE_LIB ?= build/lib/calibration__tt_025C_1v80.lib

export TMPDIR := /tmp
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: setup lib test pytest signoff check-map check-disable grids bench report clean

# ---- set-up ---------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	$(BIN)/pip install --no-cache-dir --quiet --no-deps -e .
	touch $@

# ---- library --------------------------------------------------------

lib: setup
	$(BIN)/prelay --jobs $(JOBS) lib $(CELLS)
	for folder in build/lib/$(LIBRARY)/*/; do \
	  corner=$$(basename $$folder); \
	  $(BIN)/prelay merge $$folder build/lib/$(LIBRARY)__$$corner.lib || exit 1; \
	done

grids: setup
	$(BIN)/prelay --jobs $(JOBS) grids $(CELLS)

# ---- tests and sign-off ---------------------------------------------

test: lib
	$(MAKE) pytest signoff check-map check-disable report

pytest: setup
	$(BIN)/pytest -q

signoff:
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

check-map: setup
	$(BIN)/prelay check-map

check-disable: setup
	$(BIN)/prelay --jobs $(JOBS) check-disable $(DISABLE_LIB) cells/calibration.yaml

report: setup
	$(BIN)/prelay report build/signoff/calibration/report.json reports/calibration.md \
	  --errors reports/errors.md --disable build/check/disable.csv --plots build/reports

bench: setup
	$(BIN)/prelay --jobs $(JOBS) bench

clean:
	rm -rf build
