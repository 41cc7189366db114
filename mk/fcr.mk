# The FCR proof and reports (the specification, Proof: "The full-adder vectors (1,1,0),
# (1,0,1), (0,1,1)" and "Cn and Cp measured from extraction"). Both build cells/dynamic.cdl
# into FCR_BUILD (kit DRC and LVS) when that build is missing or older than the netlist, and
# reuse it otherwise.
FCR_BUILD ?= build/fcr
.PHONY: fcr-report np-area

# reports/fcr.md: Cn, Cp, Vth, t, w and eq. 15 beside the zipper adder's simulated energy.
fcr-report: venv
	$(BIN)/python -m shtick.fcr report $(FCR_BUILD) reports/fcr.md

# reports/np_area.md: area of every n/p pair and its ratio.
np-area: venv
	$(BIN)/python -m shtick.fcr area $(FCR_BUILD) reports/np_area.md
