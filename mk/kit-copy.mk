# No kit cell copied: our cells' Activ, GatPoly and Metal1 against every kit standard cell
# (KLayout XOR, origin and bounding-box alignments). Exit 1 when a copy is found.
# Included by the top Makefile (uses its BIN).
.PHONY: kit-copy

kit-copy: venv
	$(BIN)/python -m shtick.verify.kit_copy build/lib
