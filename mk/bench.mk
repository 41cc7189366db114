# reports/plan_effort.md: the plan's effort of every library and corpus cell and the small
# cells' width against an exhaustive search; then reports/bench.md: where the work of a few
# representative cells goes (build, kit DRC/LVS, characterisation against one ngspice
# process), as ratios measured in one run on $(JOBS) cores, with plan_effort.md's summary.
# The count bounds are tests/test_counts.py's.
BENCH_BUILD ?= build/bench
.PHONY: bench

bench: venv
	rm -rf $(BENCH_BUILD)
	$(BIN)/python -m shtick.reports.plan_effort reports/plan_effort.md
	$(BIN)/python -m shtick.reports.bench $(BENCH_BUILD) reports/bench.md
