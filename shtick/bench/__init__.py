"""Counts of the work shtick does (ngspice runs, transients, bisection trials, CP-SAT work),
for reports/bench.md and the count bounds of tests/test_counts.py."""
