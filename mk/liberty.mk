# Liberty views and characterisation reports (included by the Makefile; uses its venv
# target and $(BIN)). `make liberty` characterises every cell of CELLS at tt, ss and ff with
# ngspice (row cells, clocked domino gates and the FCR switch: docs/dynamic-views.md) and
# writes lib/*.lib and lib/shtick_hv_datasheet.json; `make liberty-reports` also
# regenerates reports/delay.md and reports/compare.md (never edited by hand).
BIN       ?= .venv/bin
CELLS     ?= cells/row.cdl
LIB_BUILD := build/lib

.PHONY: liberty liberty-build liberty-reports liberty-check compare-dff

# Characterisation simulates the Magic-extracted cells (NETLIST_SOURCE = "pex"), which
# reads the verified build's context GDS: build/lib comes from `make library`.
liberty-build: library

liberty: liberty-build
	PDK=ihp-sg13g2 $(BIN)/python -m shtick.views.liberty $(LIB_BUILD) $(CELLS) lib/ --jobs $(JOBS)

liberty-reports: liberty
	PDK=ihp-sg13g2 $(BIN)/python -m shtick.characterise.reports $(LIB_BUILD) $(CELLS) lib/ reports/

# reports/compare.md's D flip-flop section alone, from the committed Liberty and fresh ngspice
# runs on the built flops (cycle energy, CLK->Q, the independent bench's setup): no
# characterisation needed.
compare-dff: liberty-build
	PDK=ihp-sg13g2 $(BIN)/python -m shtick.characterise.reports --dff-section $(LIB_BUILD) $(CELLS) lib/ reports/

# Every cell characterised afresh (tspc_div23 included, which CI holds by re-simulation and
# independent benches only: tests/test_characterise.py) and compared with the committed files.
liberty-check: liberty-build
	rm -rf build/liberty-check
	PDK=ihp-sg13g2 $(BIN)/python -m shtick.views.liberty $(LIB_BUILD) $(CELLS) build/liberty-check/ --jobs $(JOBS)
	for f in shtick_hv_tt_3p30V_25C.lib shtick_hv_ss_3p00V_125C.lib shtick_hv_ff_3p60V_m40C.lib shtick_hv_datasheet.json; do \
	  cmp build/liberty-check/$$f lib/$$f || { echo "lib/$$f differs from a fresh characterisation"; exit 1; }; done
