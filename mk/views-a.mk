# Views, part A: LEF, Verilog and datasheets, written from build/lib and cells/row.cdl.
# Included by the top Makefile (uses its BIN, CELLS, JOBS). The LEF and Verilog are
# committed in lib/; tests/test_views_lef_verilog.py fails when they drift.
VIEWS_BUILD := build/lib
VIEWS_STAMP := $(VIEWS_BUILD)/build.json

.PHONY: lef verilog datasheets views

views: lef verilog datasheets

# build/lib only when missing; `make library` rebuilds it with the kit's DRC and LVS.
$(VIEWS_STAMP): | venv
	$(BIN)/shtick build $(CELLS) --out $(VIEWS_BUILD) --jobs $(JOBS)

lef: venv $(VIEWS_STAMP)
	$(BIN)/python -m shtick.views.lef $(VIEWS_BUILD) $(CELLS) lib/shtick_hv.lef
	$(BIN)/python -m shtick.views.lef_check lib/shtick_hv.lef $(VIEWS_BUILD) $(CELLS)

verilog: venv
	$(BIN)/python -m shtick.views.verilog $(CELLS) lib/shtick_hv.v

datasheets: venv $(VIEWS_STAMP)
	$(BIN)/python -m shtick.views.datasheet $(VIEWS_BUILD) $(CELLS) docs/datasheet/
