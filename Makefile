# ------------------------------------------------------------------
# Makefile  set-up, library build, tests and sign-off
# ------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
JOBS    ?= $(shell nproc)
CELLS   ?= cells/calibration.yaml cells/calibration_extracted.yaml cells/ci.yaml
LIBRARY_CELLS ?= cells/library.yaml
LIBRARY_BUILD ?= build/library
LIBRARY_CONFIGS := signoff/library.toml signoff/library_hv.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml $(LIBRARY_CONFIGS),$(CONFIGS))
DISABLE_LIB ?= build/lib/calibration__tt_025C_1v80.lib build/lib/calibration__ss_100C_1v60.lib \
               build/lib/calibration__ff_n40C_1v95.lib build/lib/calibration_extracted__tt_025C_1v80.lib
DISABLE_CELLS ?= cells/calibration.yaml cells/calibration_extracted.yaml
EXTRACT_CELLS ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_2
NOISE_CELLS ?= cells/ci.yaml
NOISE_OPTIONS ?=
LIB_OPTIONS ?=
WIRE_REPORT ?= reports/wire_model.md
XTALK_OPTIONS ?=
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export TMPDIR := /tmp
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: setup lib netlists extracted test pytest signoff check-map check-disable check-power energy \
        check-binding check-noise check-propagation check-wire check-xtalk check-paths margins wire-model grids bench \
        library library-grids library-lib library-signoff library-noise map-gcd report-library \
        extract parasitics \
        report clean

# ---- set-up ---------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	$(BIN)/pip install --no-cache-dir --quiet --no-deps -e .
	touch $@

# ---- library --------------------------------------------------------

# The kit cells' C-only extraction that signoff simulates for
# signoff/calibration_extracted.toml, which cells/calibration_extracted.yaml
# characterises.
extracted:
	signoff extract signoff/calibration_extracted.toml

lib: setup extracted
	$(BIN)/prelay --jobs $(JOBS) lib $(CELLS) $(LIB_OPTIONS)
	for folder in build/lib/*/*/; do \
	  library=$$(basename $$(dirname $$folder)); corner=$$(basename $$folder); \
	  $(BIN)/prelay merge $$folder build/lib/$${library}__$$corner.lib \
	    --pending signoff/pending --config $$library || exit 1; \
	done

netlists: setup extracted
	for list in $(CELLS); do \
	  $(BIN)/prelay netlist $$list || exit 1; \
	done

grids: setup extracted
	for list in $(CELLS); do \
	  $(BIN)/prelay --jobs $(JOBS) grids $$list || exit 1; \
	done

# The noise margins alone, from the transfer sweeps that make lib runs.
margins: setup
	$(BIN)/prelay --jobs $(JOBS) margins $(NOISE_CELLS) $(NOISE_OPTIONS)

# The paper's line model against the RLC ladder of each wire file.
wire-model: setup
	$(BIN)/prelay wire-model --output $(WIRE_REPORT)

# ---- the full own library (outside CI) ---------------------------------

# Grids whose record of netlist and method is missing or differs are refined
# (and cells/grids.yaml rewritten), every cell of cells/library.yaml is
# characterised at every corner of its library into build/library/, one
# file is merged per library and corner, both library configurations are
# signed off, the gcd design is mapped and timed, and reports/library.md is
# written from those runs.
library: setup
	$(MAKE) library-grids library-lib
	status=0; $(MAKE) library-signoff || status=1; \
	$(MAKE) library-noise || status=1; \
	$(MAKE) map-gcd report-library || exit 1; exit $$status

library-grids: setup
	$(BIN)/prelay --jobs $(JOBS) --build $(LIBRARY_BUILD) grids $(LIBRARY_CELLS)

# A cell that misses at a corner stays out of that corner's merged file; it
# is named by its row CONFIG:liberty:CELL/CORNER/present in signoff/pending,
# where CONFIG is library for prelay and library_hv for prelay_hv.
library-lib: setup
	$(BIN)/prelay --jobs $(JOBS) --build $(LIBRARY_BUILD) lib $(LIBRARY_CELLS)
	for folder in $(LIBRARY_BUILD)/lib/*/*/; do \
	  library=$$(basename $$(dirname $$folder)); corner=$$(basename $$folder); \
	  $(BIN)/prelay merge $$folder $(LIBRARY_BUILD)/$${library}__$$corner.lib \
	    --pending signoff/pending --config library$${library#prelay} \
	    --noise-scope full_library || exit 1; \
	done

# The propagation tables of the list's propagation key played back as in
# CI; a table that misses stays out of the merged file by its row
# full_library:propagation:CELL/CORNER/GROUP. reports/noise_library.md is
# written from the playback whether or not it passes.
library-noise: setup
	status=0; \
	$(BIN)/prelay --jobs $(JOBS) --build $(LIBRARY_BUILD) check-propagation $(LIBRARY_CELLS) \
	  --libraries $(LIBRARY_BUILD) --noise-scope full_library || status=1; \
	$(BIN)/prelay report-propagation $(LIBRARY_BUILD)/check/noise_propagation.json \
	  reports/noise_library.md || exit 1; exit $$status

library-signoff:
	status=0; \
	for config in $(LIBRARY_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

map-gcd: setup
	$(BIN)/prelay --build $(LIBRARY_BUILD) map-gcd $(LIBRARY_BUILD)/prelay__tt_025C_1v80.lib \
	  --output $(LIBRARY_BUILD)/gcd/gcd.json

report-library: setup
	$(BIN)/prelay report-library build/signoff/library/report.json \
	  build/signoff/library_hv/report.json --cells $(LIBRARY_CELLS) \
	  --gcd $(LIBRARY_BUILD)/gcd/gcd.json --output reports/library.md

# ---- parasitic share of the calibration gap (outside CI) ----------------

extract:
	mkdir -p build/extract
	cd build/extract && CELLS="$(EXTRACT_CELLS)" OUT=. \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/magic/extract_c.tcl </dev/null

parasitics: setup extract
	$(BIN)/prelay --jobs $(JOBS) parasitics cells/calibration.yaml --extracted build/extract \
	  --output reports/parasitics.json

# ---- tests and sign-off ---------------------------------------------

test: lib
	$(MAKE) pytest check-noise check-xtalk check-paths energy signoff check-map check-disable check-power report

pytest: netlists
	$(BIN)/pytest -q -n $(JOBS) --dist loadfile

signoff:
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

check-binding: setup
	$(BIN)/pytest -q tests/test_binding.py

check-map: setup
	$(BIN)/prelay check-map

check-wire: setup
	$(BIN)/pytest -q tests/test_wire.py

check-xtalk: setup
	$(BIN)/prelay --jobs $(JOBS) crosstalk $(XTALK_OPTIONS)

# Repeated lines in OpenSTA from the merged libraries of make lib, against
# ngspice runs of the same lines.
check-paths: setup
	status=0; \
	$(BIN)/prelay --jobs $(JOBS) check-paths || status=1; \
	$(BIN)/prelay --jobs $(JOBS) check-gate-paths || status=1; \
	exit $$status

# Energy per transition of repeated lines by length and supply, with the
# hand check of half C*vdd^2, from the merged libraries of make lib.
energy: setup
	$(BIN)/prelay --jobs $(JOBS) energy

# The margins against a second sweep, then the immunity tables that the
# list's immunity key names against fresh glitch runs, then the propagation
# tables.
check-noise: setup
	$(BIN)/prelay --jobs $(JOBS) check-noise $(NOISE_CELLS) $(NOISE_OPTIONS)
	$(BIN)/prelay --jobs $(JOBS) check-immunity $(NOISE_CELLS)
	$(MAKE) check-propagation

# The propagation tables that the list's propagation key names against a
# playback deck that measures the peak and width itself.
check-propagation: setup
	$(BIN)/prelay --jobs $(JOBS) check-propagation $(NOISE_CELLS)

check-disable: setup
	$(BIN)/prelay --jobs $(JOBS) check-disable $(DISABLE_LIB) --cells $(DISABLE_CELLS)

check-power: setup
	$(BIN)/prelay --jobs $(JOBS) check-power $(CELLS)

report: setup
	$(BIN)/prelay report build/signoff/calibration/report.json reports/calibration.md \
	  --errors reports/errors.md --disable build/check/disable.csv \
	  --three-state build/check/three_state.csv --plots build/reports \
	  --power build/check/power.csv --tails build/check/tails.csv --cells cells/calibration.yaml \
	  --extracted build/signoff/calibration_extracted/report.json \
	  --extracted-cells cells/calibration_extracted.yaml --parasitics reports/parasitics.json
	$(BIN)/prelay report-cells build/signoff/prelay/report.json build/signoff/prelay_hv/report.json \
	  --cells cells/ci.yaml --output reports/cells.md --power build/check/power.csv \
	  --tails build/check/tails.csv --before reports/figures_without_geometry.json
	$(BIN)/prelay report-noise build/noise/margins.json reports/noise_margins.md \
	  --check build/check/noise_margins.csv
	$(BIN)/prelay report-immunity build/check/noise_immunity.json reports/noise.md \
	  --propagation build/check/noise_propagation.json
	$(BIN)/prelay --jobs $(JOBS) noise-kit cells/calibration.yaml --output reports/noise_kit.md
	$(BIN)/prelay report-paths build/check/paths.json build/check/gate_paths.json \
	  reports/timed_paths.md
	$(BIN)/prelay report-energy build/check/energy.json reports/energy.md
	cp build/check/crosstalk.md reports/crosstalk.md
	$(MAKE) wire-model

bench: setup
	$(BIN)/prelay --jobs $(JOBS) bench

clean:
	rm -rf build
