# Magic extraction + netgen LVS of the built library (build/lib): a second opinion beside
# the kit's KLayout LVS, and parasitic netlists for characterisation.
.PHONY: extract magic-lvs

# build/lib/pex/CELL.pex.spice (+ CELL.pex.json, total fF per net), cells with devices.
extract: library
	$(BIN)/python -m shtick.extract pex build/lib $(CELLS)

# Exit 1 unless every cell matches uniquely with no property errors.
magic-lvs: library
	$(BIN)/python -m shtick.extract lvs build/lib $(CELLS) --jobs $(JOBS)
