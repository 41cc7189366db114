"""The corpus (tests/cases/corpus): hand-written netlists of the kind a library designer
writes, none of them the library's own. Each is built as a designer would build it, through
the kit's DRC, the kit's LVS and our deck. Every netlist either builds clean or is refused
within the plan's work bound with an error naming the cell and what does not fit; every one
that is not clean is a row of the unmet list (corpus-CELL), and reports/corpus.md says what
a fresh build says."""
import json
import tomllib
from pathlib import Path

import pytest

from shtick.build import read_cells
from shtick.reports import corpus as R
from shtick.tech.frame import load_frame

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "tests" / "cases" / "corpus" / "corpus.list"


def test_the_corpus_lists_every_netlist_and_covers_its_kinds():
    files = sorted(p.name for p in LIST.parent.glob("*.cdl"))
    listed = [l.split("#")[0].strip() for l in LIST.read_text().splitlines()]
    assert sorted(l for l in listed if l) == files
    assert len(files) >= 40
    names = " ".join(files)
    for kind in ("nand2", "nand3", "nand4", "nor2", "nor3", "nor4", "aoi21", "aoi22", "aoi211",
                 "aoi221", "aoi222", "oai21", "oai22", "oai211", "oai221", "oai222", "xor2",
                 "xnor2", "maj3", "carry_mirror", "sum_mirror", "mux2_tg", "mux2_aoi", "ndom_mux2",
                 "ndom_and2_f", "ndom_and2_u", "ndom_or4", "pdom_and2", "pdom_or2", "ndom_ao22",
                 "ndom_oa22", "tspc_lath", "tspc_latl", "tspc_dff_", "tspc_dffe", "tspc_dffs",
                 "tspc_dffr", "inv_x8", "buf_x8"):
        assert kind in names, kind


def test_every_corpus_netlist_builds_or_is_refused_clearly(corpus):
    frame = load_frame()
    cells = [c.name for c in read_cells(LIST, frame)]
    b = json.loads((corpus / "build.json").read_text())
    refused = b["summary"].get("no_plan", {})
    assert set(b["cells"]) | set(refused) == set(cells)
    bound = frame.template["plan"]
    for name, r in refused.items():
        for words in (name, "no plan fits", "rule channel capacity"):
            assert words in r["error"], (name, r["error"])
        assert r["plan_layouts"] <= bound["max_layouts"]
        assert r["plan_routed_layouts"] <= bound["max_routed_layouts"]
        assert not (corpus / f"{name}.gds").exists()
    rows = {r["id"]: r for r in tomllib.loads((ROOT / "unmet.toml").read_text())["row"]}
    fresh = {x["cell"]: x["verdict"] for x in R.rows(corpus, LIST)}
    for name, verdict in fresh.items():
        row = rows.get(f"corpus-{name}")
        if verdict == "clean":
            assert row is None, f"{name} is clean: take corpus-{name} out of unmet.toml"
        else:
            assert row is not None and row["cell"] == name, \
                f"{name} is {verdict} and has no row corpus-{name} in unmet.toml"
    # the committed report says what the fresh build says
    assert R.verdicts((ROOT / "reports" / "corpus.md").read_text()) == fresh


def test_a_folded_corpus_cell_is_compared_with_its_folded_schematic(corpus):
    """A cell laid out as folded copies passes the kit's LVS against the folded schematic
    (the split-gate reduction proves that schematic equal to the netlist)."""
    folded = []
    for plan in sorted(corpus.glob("*.plan.json")):
        p = json.loads(plan.read_text())
        if p.get("folded"):
            folded.append(p["cell"])
            rep = json.loads((corpus / f"{p['cell']}.report.json").read_text())
            assert rep["lvs_match"], p["cell"]
            cdl = (corpus / "work" / "ctx" / f"{p['cell']}__ctx.cdl").read_text()
            assert "_F0 " in cdl and "_F1 " in cdl, p["cell"]
    assert folded
