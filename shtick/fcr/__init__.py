"""The charge-recycling (FCR) proof of the specification (Proof: the full-adder vectors and
the reduction factor): the zipper full adder bench (n_sum + p_carry + fcr) on extracted
netlists, the capacitances and threshold of eq. 15 of Jinhui Wang, Na Gong and Eby G.
Friedman, "PNS-FCR: Flexible Charge Recycling Dynamic Circuit Technique for Low-Power
Microprocessors" (Section III-D, Power Efficiency of PNS-FCR), and the reports/fcr.md and
reports/np_area.md generators."""
