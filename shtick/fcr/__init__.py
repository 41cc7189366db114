"""Issue 4's charge-recycling (FCR) proof: the zipper full adder bench (n_sum + p_carry +
fcr) on extracted netlists, the capacitances and threshold of the paper's eq. 15, the
precharge-contact damage check, and the reports/fcr.md and reports/np_area.md generators."""
