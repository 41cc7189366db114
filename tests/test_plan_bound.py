"""The plan's search is bounded by count and fails fast and clearly: a layout whose
channel-bound nets need more tracks than the channel holds is refused before any CP-SAT
solve (shtick.plan.density); a cell with no plan within the template's work bound
([plan]) is refused with an error naming the cell and what does not fit, `shtick build`
exits 1 (a cell that cannot be made, not bad input), prints a progress line per cell and
stage, and writes nothing."""
import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from shtick.build import read_cells
from shtick.errors import NoPlanError
from shtick.plan import plan as planner
from shtick.plan import route
from shtick.plan.density import channel_demand
from shtick.plan.geometry import layout_columns
from shtick.placement.columns import candidates
from shtick.tech.frame import load_frame
from shtick.topology.euler import fingers

ROOT = Path(__file__).resolve().parents[1]
TGMUX = ROOT / "tests" / "cases" / "tgmux.cdl"


@pytest.fixture(scope="module")
def frame():
    return load_frame()


def cells(frame, path=TGMUX):
    return {c.name: c for c in read_cells(path, frame)}


def demands(frame, cell, bypass):
    fs = fingers(cell, frame)
    pf = [f for f in fs if f.kind == "p"]
    nf = [f for f in fs if f.kind == "n"]
    return [channel_demand(frame, layout_columns(frame, *c, cell, bypass=bypass), cell)
            for c in candidates(pf, nf)]


@pytest.mark.gate("channel density", "channel (and bypass) tracks",
                  "tgmux6: one track short in every order", "fail")
def test_one_track_short_is_refused_before_any_solve(frame):
    cell = cells(frame)["tgmux6"]
    assert min(d.short for d in demands(frame, cell, bypass=True)) == 1
    assert min(d.short for d in demands(frame, cell, bypass=False)) >= 1
    route.SOLVES.clear()
    with pytest.raises(NoPlanError) as e:
        planner.plan_cell(cell, frame)
    assert route.SOLVES == []           # not one CP-SAT solve was made
    msg = str(e.value)
    for words in ("tgmux6", "no plan fits", "1 track short", "where 6 exist", "rule channel capacity"):
        assert words in msg, msg


@pytest.mark.gate("channel density", "channel (and bypass) tracks",
                  "tgmux5: as many tracks as there are", "pass")
def test_exactly_the_tracks_there_are_is_not_refused(frame):
    ds = demands(frame, cells(frame)["tgmux5"], bypass=True)
    assert min(d.short for d in ds) == 0
    assert any(d.need == d.tracks for d in ds)


def bounded(frame, **plan):
    t = copy.deepcopy(frame.template)
    t["plan"].update(plan)
    return type(frame)(**{**frame.__dict__, "template": t})


def row_cell(frame, name, path="row.cdl"):
    return next(c for c in read_cells(ROOT / "cells" / path, frame) if c.name == name)


@pytest.mark.gate("plan work bound", "max_layouts", "tspc_dff with 10 layouts", "fail")
def test_the_bound_stops_a_search_by_count(frame):
    """tspc_dff's plan looks at many layouts; with the bound at 10 it is refused, having
    looked at exactly 10, and the error says the bound is spent."""
    dff = row_cell(frame, "tspc_dff", "tspc.cdl")
    planner.SEARCH.clear()
    with pytest.raises(NoPlanError, match="work bound is spent") as e:
        planner.plan_cell(dff, bounded(frame, max_layouts=10))
    assert planner.SEARCH[-1]["layouts"] == 10
    assert "tspc_dff" in str(e.value) and "(at most 10)" in str(e.value)


@pytest.mark.parametrize("routed,expect", [
    pytest.param(5, "fail", marks=pytest.mark.gate("plan work bound", "max_routed_layouts",
                                                   "buf_x2, routed on its 6th layout, with 5", "fail")),
    pytest.param(6, "pass", marks=pytest.mark.gate("plan work bound", "max_routed_layouts",
                                                   "buf_x2, routed on its 6th layout, with 6", "pass")),
])
def test_routed_layouts_bound_at_its_edge(frame, routed, expect):
    buf = row_cell(frame, "buf_x2")
    planner.SEARCH.clear()
    if expect == "fail":
        with pytest.raises(NoPlanError, match="work bound is spent"):
            planner.plan_cell(buf, bounded(frame, max_routed_layouts=routed))
    else:
        assert planner.plan_cell(buf, bounded(frame, max_routed_layouts=routed))["width_nm"] == 3840
        assert planner.SEARCH[-1]["routed_layouts"] == routed


@pytest.mark.gate("plan work bound", "det_budget", "a CP-SAT budget of 0", "fail")
def test_no_solve_past_the_deterministic_budget(frame):
    inv = row_cell(frame, "inv_x1")
    with pytest.raises(NoPlanError, match="work bound is spent"):
        planner.plan_cell(inv, bounded(frame, det_budget=0.0))
    assert planner.plan_cell(inv, bounded(frame, max_routed_layouts=1, max_layouts=1))["cell"] == "inv_x1"


def _inv_and_tgmux6(tmp_path):
    """inv_x1 as the library writes it, then tgmux6: one cell that can be made, one not."""
    row = (ROOT / "cells" / "row.cdl").read_text()
    inv = row[row.index(".SUBCKT inv_x1"):]
    inv = inv[:inv.index(".ENDS") + 5]
    mux = TGMUX.read_text()
    mux = mux[mux.index(".SUBCKT tgmux6"):]
    path = tmp_path / "two.cdl"
    path.write_text(inv + "\n\n" + mux)
    return path


def test_the_command_line_exits_1_names_the_cell_and_writes_nothing(tmp_path):
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "shtick.cli", "build", str(_inv_and_tgmux6(tmp_path)),
                        "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "Traceback" not in p.stderr
    err = p.stderr.splitlines()[-1]
    for words in ("shtick: error:", "two.cdl:", "cell tgmux6", "rule channel capacity", "no plan fits",
                  "1 track short"):
        assert words in err, err
    assert not out.exists()
    # one progress line per cell and stage, as the build goes
    assert "shtick: inv_x1: plan: 1.92 um wide" in p.stderr
    assert "shtick: tgmux6: plan: cannot be made" in p.stderr


def test_keep_going_builds_what_can_be_made(tmp_path):
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "shtick.cli", "build", str(_inv_and_tgmux6(tmp_path)),
                        "--out", str(out), "--keep-going", "--no-verify"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "tgmux6" in p.stdout and "cannot be made" in p.stdout
    summary = json.loads((out / "build.json").read_text())["summary"]
    assert set(summary["no_plan"]) == {"tgmux6"}
    assert (out / "inv_x1.gds").exists() and not (out / "tgmux6.gds").exists()
