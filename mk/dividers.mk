# The divider sweeps (the specification, Proof: "The dividers divide correctly over a swept
# input clock"): cells/divider.cdl built (kit DRC + LVS) into DIV_BUILD, then Magic
# extraction of tspc_div2 and tspc_div23 and ngspice at tt and ss -> reports/dividers.md
# (regenerated, never typed).
DIV_BUILD ?= build/dividers
.PHONY: dividers-report

dividers-report: venv
	rm -rf $(DIV_BUILD)
	$(BIN)/shtick build cells/divider.cdl --out $(DIV_BUILD)
	$(BIN)/python -m shtick.characterise.divider_report $(DIV_BUILD) reports/dividers.md --jobs $(JOBS)
