# reports/corpus.md: every netlist of the corpus (tests/cases/corpus) built through the kit's
# DRC and LVS and our deck; a cell that cannot be made is listed with the planner's reason.
CORPUS_LIST  := tests/cases/corpus/corpus.list
CORPUS_BUILD ?= build/corpus
.PHONY: corpus-report

corpus-report: venv
	rm -rf $(CORPUS_BUILD)
	-$(BIN)/shtick build $(CORPUS_LIST) --out $(CORPUS_BUILD) --keep-going --no-array --jobs $(JOBS)
	$(BIN)/python -m shtick.reports.corpus $(CORPUS_BUILD) $(CORPUS_LIST) reports/corpus.md
