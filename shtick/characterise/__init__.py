"""Characterisation of the row cells with ngspice: NLDM timing, internal power, pin
capacitance and leakage per corner (one ngspice process per cell and corner), plus the DC
checks of tie and decap cells. The Liberty writer is shtick.views.liberty."""
