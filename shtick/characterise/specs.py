"""Stated (datasheet) figures that the DC checks of tie, decap, tap and fill cells are held
to. They are promises chosen before measuring, not fitted to the measurement."""

# Tie cells: the output stays within TIE_MARGIN_V of its rail while sourcing (tiehi) or
# sinking (tielo) TIE_CURRENT_A, at every corner: enough for many gate inputs (which draw
# only leakage) and a pessimistic 10 uA of leakage and coupling on a long net.
TIE_CURRENT_A = 10e-6
TIE_MARGIN_V = 0.05

# decap_x4: at least this VDD-VSS capacitance, at most this leakage, at every corner.
DECAP_MIN_CAP_PF = 0.008
DECAP_MAX_LEAKAGE_PW = 1000.0

# Tap and fill cells hold no devices: no leakage at all.
EMPTY_MAX_LEAKAGE_PW = 0.0
