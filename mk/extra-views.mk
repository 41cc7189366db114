# Views of cells not yet in the library (a CDL whose layout is still open: today
# cells/div23.cdl, the 2/3 divider cell). `make extra-views` writes them into lib/extra/
# (Liberty at tt and ss as library shtick_hv_extra_*, Verilog, the DC datasheet JSON) and
# docs/datasheet/CELL.md. They are characterised on the Magic-extracted cells when
# EXTRA_BUILD holds them built, else on their schematic (the datasheet says which). Once a
# CDL is listed in cells/library.list, `make liberty verilog datasheets lef` include it
# like every other cell and its lib/extra/ files can go.
EXTRA_CDL   ?= cells/div23.cdl
EXTRA_BUILD ?= build/extra
EXTRA_JOBS  ?= 3
.PHONY: extra-views

extra-views: venv
	mkdir -p $(EXTRA_BUILD) lib/extra
	PDK=ihp-sg13g2 $(BIN)/python -m shtick.views.liberty $(EXTRA_BUILD) $(EXTRA_CDL) lib/extra/ \
	  --library shtick_hv_extra --jobs $(EXTRA_JOBS)
	$(BIN)/python -m shtick.views.verilog $(EXTRA_CDL) lib/extra/shtick_hv_extra.v
	$(BIN)/python -m shtick.views.datasheet $(EXTRA_BUILD) $(EXTRA_CDL) docs/datasheet/ \
	  --lib-dir lib/extra
