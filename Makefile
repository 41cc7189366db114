# shtick: `make` sets up the Python environment and builds the library; `make test` tests.
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
# every parallel width (build, kit DRC --mp, LVS, ngspice pools, tests) reads JOBS
# (shtick/cores.py); CI runs 2. A larger machine: `make test JOBS=8`.
export JOBS ?= 2
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

# The views (LEF, Liberty, Verilog, datasheets) cover CELLS; `make library` builds and
# verifies every cell of LIBRARY with the kit's DRC and LVS.
CELLS   := cells/library.list
LIBRARY := cells/library.list

.PHONY: all venv library test reports clean

all: library

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $@

# Every cell of the row, with the kit's DRC and LVS (exit 1 if any cell is not clean).
library: venv
	$(BIN)/shtick build $(LIBRARY) --out build/lib --jobs $(JOBS)

test: venv
	$(BIN)/python -m pytest -q tests

# Figures are regenerated, never typed: reports/*.md from a fresh library build and
# characterisation; the committed views (LEF, Verilog, Liberty, datasheets) with them.
reports: library liberty-reports lef verilog datasheets
	$(BIN)/python -m shtick.reports.cells build/lib reports/cells.md

clean:
	rm -rf build

# views and checks, one fragment per stage
include mk/views-a.mk
include mk/extract.mk
include mk/kit-copy.mk
include mk/liberty.mk
include mk/fcr.mk
include mk/dividers.mk
include mk/bench.mk
include mk/corpus.mk
include demo/demo.mk

# The damage suite (the specification, What CI checks on every landing: "Damaged copies,
# each caught", and Faults that must fail): every damaged input must be caught by its check.
damage-report: venv
	rm -f build/damage.jsonl; mkdir -p build
	SHTICK_DAMAGE_RECORD=build/damage.jsonl $(BIN)/python -m pytest -q -m 'damage or gate' tests
	$(BIN)/python -m shtick.reports.damage build/damage.jsonl reports/damage.md

# reports/ci.md: the measured wall time of the test suite and of each of its files.
ci-report: venv
	mkdir -p build
	start=$$(date +%s); $(BIN)/python -m pytest -q tests --junitxml=build/junit.xml; \
	  end=$$(date +%s); $(BIN)/python -m shtick.reports.ci build/junit.xml $$((end-start)) $$(nproc) reports/ci.md

# The one list of what is not met (unmet.toml), measured values read from the reports now.
# Plain python3 (3.11+, tomllib): it runs before, and without, the venv.
.PHONY: unmet
unmet:
	@PYTHONPATH=$(CURDIR) $(PY) -m shtick.reports.unmet
