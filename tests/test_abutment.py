"""Cells across shared rails: rows flipped to share VSS or VDD put any cell across the edge
from any other, a tap from a logic cell, two taps corner to corner, at any site offset.

The row's rail-edge budget (shtick.tech.frame.rail_budget, docs/template.md "rail edges")
splits every kit rule that spans a rail edge into shares each cell keeps from its own edge.
The kit's DRC judges it on the library's own cells in the session's one build
(tests/conftest.py): the abutment array (every cell across each rail from a tap) and the
arrangements of tests/fixtures/abutment_across_rails (each cell faced by taps across both
rails; three rows of every cell with taps at staggered x), all in the build's one DRC run.
Our deck checks the budget on each cell alone (rail_edges), and catches a tap whose pSD
reaches the VSS edge again."""
import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from shtick.build import plan_all, read_cells
from shtick.draw.gds import draw
from shtick.netlist.cdl import parse_cdl
from shtick.plan.plan import plan_cell
from shtick.tech.frame import load_frame
from shtick.tech.rules import kit_dir, load_rules
from shtick.verify import context
from shtick.verify.deck import run_deck

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "abutment_across_rails"
DECKS = kit_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


@pytest.mark.kit
def test_every_abutment_clean(library, clean_library):
    """The kit's run_drc.py --no_density (one batch run with the library's cells): zero
    markers on the abutment array and on both arrangements of the fixture."""
    s = library["report"]["summary"]
    assert s["array_drc_errors"] == {}
    assert s["arrangement_drc_errors"] == {"face": {}, "rows": {}}


# -- the budget, from the kit's rules ----------------------------------------------------------

def _tap(frame):
    cell = next(c for c in parse_cdl(ROOT / "cells" / "row.cdl") if c.name == "tap")
    return plan_cell(cell, frame)


def _shape(plan, layer, net):
    return next(s for s in plan["shapes"] if s[0] == layer and s[5] == net)


def test_tap_keeps_its_share_of_each_rail_edge():
    """The tap's substrate-tie pSD keeps half of pSD.b from the VSS edge (and pSD.j1 from
    NFET gates across it), and its tie pSD.c inside; its VDD edge is covered by pSD pSD.a
    deep, with its N+ tie pSD.d1 below."""
    f = load_frame()
    r, tap = f.r, _tap(f)
    psd = _shape(tap, "pSD", "VSS")
    tie = _shape(tap, "Activ", "VSS")
    assert psd[2] == f.vss_keep["pSD"]
    assert 2 * psd[2] >= r["pSD_b"] and psd[2] + f.n_bot >= r["pSD_j1"]
    assert tie[2] - psd[2] >= r["pSD_c"]
    strip = _shape(tap, "pSD", "")
    ntie = _shape(tap, "Activ", "VDD")
    assert (strip[1], strip[3], strip[4]) == (0, tap["width_nm"], f.height)
    assert f.height - strip[2] >= r["pSD_a"]
    assert strip[2] - ntie[4] >= r["pSD_d1"]


def _raised(tmp_path, **rules):
    js = json.loads((DECKS / "sg13g2_tech_default.json").read_text())
    for k, v in rules.items():
        js["drc_rules"][k] = v
    path = tmp_path / "raised.json"
    path.write_text(json.dumps(js))
    return load_frame(rules=load_rules(json_path=path))


def test_budget_follows_the_kits_rules(tmp_path):
    """Rules come from the kit at run time: pSD.b raised in a copy of the kit's JSON moves
    the tap's pSD from the VSS edge by half the rise; pSD.j1 raised beyond what the NMOS
    Activ leaves moves it to pSD.j1 minus the NMOS Activ's distance; pSD.a deepens the
    VDD strip."""
    base = load_frame()
    f = _raised(tmp_path, pSD_b=(base.r["pSD_b"] + 100) / 1000)
    assert f.vss_keep["pSD"] == base.vss_keep["pSD"] + 50
    assert _shape(_tap(f), "pSD", "VSS")[2] == base.vss_keep["pSD"] + 50
    j1 = base.n_bot + base.vss_keep["pSD"] + 40
    f = _raised(tmp_path, pSD_j1=j1 / 1000)
    assert f.vss_keep["pSD"] == j1 - base.n_bot
    assert _shape(_tap(f), "pSD", "VSS")[2] == j1 - base.n_bot
    f = _raised(tmp_path, pSD_a=(base.r["pSD_a"] + 50) / 1000)
    strip = _shape(_tap(f), "pSD", "")
    assert f.height - strip[2] == base.vdd_cover["pSD"] + 50


# -- the array faces every cell with taps --------------------------------------------------------

def _plan(name, width, role):
    return {"cell": name, "role": role, "width_nm": width, "height_nm": 5880}


def test_array_faces_every_cell_with_taps_and_taps_corner_to_corner():
    """Rows of cells of odd and even site counts: the facing row (between the two rows of
    cells, flipped) covers every cell's whole width with taps; every tap of the cells' row
    faces fill, and but for the row's last a facing tap starts where it ends (corner to
    corner); the row below is the cells' row flipped."""
    site = 480
    tap, fill = _plan("T", 2 * site, "tap"), _plan("F", site, "fill")
    cells = [_plan("A", 3 * site, "logic"), _plan("B", 4 * site, "logic"),
             _plan("C", 5 * site, "logic"), _plan("D", site, "fill")]
    arr = context.abutment_array("ARR", cells, tap, 8 * site, fill)
    H = 5880
    rows = {}
    for name, x, y, mirror in arr["instances"]:
        rows.setdefault((y, mirror), []).append((x, name))
    assert set(rows) == {(0, False), (0, True), (2 * H, False), (2 * H, True)}
    assert rows[(0, False)] == rows[(0, True)] == rows[(2 * H, False)]
    width = {p["cell"]: p["width_nm"] for p in cells + [tap, fill]}
    facing = sorted(rows[(2 * H, True)])
    taps = [(x, x + width[n]) for x, n in facing if n == "T"]
    fills = [(x, x + width[n]) for x, n in facing if n == "F"]
    for x, name in rows[(0, False)]:
        span = (x, x + width[name])
        if name == "T":
            assert any(a < span[1] and b > span[0] for a, b in fills)   # fill across the tap
            last = span[1] == max(x + width[n] for x, n in rows[(0, False)])
            assert last or any(a == span[1] for a, b in taps)          # a tap from its end
        else:
            covered = sum(min(b, span[1]) - max(a, span[0]) for a, b in taps
                          if a < span[1] and b > span[0])
            assert covered == width[name], name


# -- our deck: the budget on each cell alone --------------------------------------------------

@pytest.fixture(scope="module")
def row_cells():
    frame = load_frame()
    cells = {c.name: c for c in read_cells(ROOT / "cells" / "row.cdl", frame)}
    plans, _ = plan_all([cells["tap"]], frame)
    return frame, cells, plans


def _deck(tmp_path, frame, cell, plan, tag):
    path = tmp_path / f"{tag}.plan.json"
    path.write_text(json.dumps(plan))
    gds = tmp_path / f"{tag}.gds"
    draw([path], gds, frame.rules, tmp_path)
    return run_deck(gds, cell, frame, tmp_path / tag)["rail_edges"]


def _tap_psd_from_vss(plan, y):
    bad = copy.deepcopy(plan)
    next(s for s in bad["shapes"] if s[0] == "pSD" and s[5] == "VSS")[2] = y
    return bad


@pytest.mark.damage(38, "tap whose substrate-tie pSD reaches the VSS edge (its old extent)",
                    "our deck (rail_edges)")
def test_tap_psd_on_the_vss_edge_caught(tmp_path, row_cells):
    frame, cells, plans = row_cells
    bad = _deck(tmp_path, frame, cells["tap"], _tap_psd_from_vss(plans["tap"], 0), "old")
    assert bad == [{"edge": "VSS", "layer": "pSD", "keep_um": frame.vss_keep["pSD"] / 1000,
                    "nearest_um": 0.0}]


@pytest.mark.damage("38a", "tap without pSD over its VDD edge (a gap in the rail's pSD)",
                    "our deck (rail_edges)")
def test_tap_without_vdd_strip_caught(tmp_path, row_cells):
    frame, cells, plans = row_cells
    bad = copy.deepcopy(plans["tap"])
    bad["shapes"] = [s for s in bad["shapes"] if not (s[0] == "pSD" and s[5] == "")]
    res = _deck(tmp_path, frame, cells["tap"], bad, "nostrip")
    assert [(v["edge"], v["layer"]) for v in res] == [("VDD", "pSD")]


@pytest.mark.parametrize("steps, fails", [
    pytest.param(0, False, marks=pytest.mark.gate("deck rail_edges: pSD from the VSS edge",
                                                  ">= half of pSD.b", "at its share", "pass")),
    pytest.param(-1, True, marks=pytest.mark.gate("deck rail_edges: pSD from the VSS edge",
                                                  ">= half of pSD.b", "one grid step inside", "fail")),
])
def test_tap_psd_share_of_the_vss_edge(tmp_path, row_cells, steps, fails):
    frame, cells, plans = row_cells
    y = frame.vss_keep["pSD"] + steps * frame.grid
    res = _deck(tmp_path, frame, cells["tap"], _tap_psd_from_vss(plans["tap"], y), f"at{steps}")
    assert bool(res) == fails, res


# -- arrangements: bad input ----------------------------------------------------------------

@pytest.mark.parametrize("line, words", [
    ("nand9,0,0,R0", ["bad.csv:3", "'nand9' is no cell of the netlist"]),
    ("inv_x1,0,0,R90", ["bad.csv:3", "cell inv_x1", "orientation 'R90'"]),
    ("inv_x1,0.0025,0,R0", ["bad.csv:3", "cell inv_x1", "rule grid", "0.0025 um"]),
    ("inv_x1,x,0,R0", ["bad.csv:3", "'x' is not a number"]),
])
def test_bad_arrangement_refused(tmp_path, line, words):
    """A bad line of an arrangement is refused before anything is built, naming the file,
    the line, the cell and the problem (exit 2, nothing written)."""
    csv = tmp_path / "bad.csv"
    csv.write_text("cell,x_um,y_um,orientation\ntap,0,0,R0\n" + line + "\n")
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "shtick.cli", "build", "cells/row.cdl", "--out",
                        str(out), "--arrangement", str(csv)], cwd=ROOT, capture_output=True,
                       text=True)
    assert p.returncode == 2, p.stdout + p.stderr
    for w in words:
        assert w in p.stderr, (w, p.stderr)
    assert not out.exists()


def test_arrangement_places_lower_left_corners():
    """(x, y) is the lower-left corner of the placed cell's box in every orientation."""
    plans = {"A": {"width_nm": 960, "height_nm": 5880}}
    placed = [("A", 0, 0, "R0"), ("A", 0, -5880, "MX"), ("A", 960, 0, "MY"), ("A", 960, -5880, "R180")]
    arr = context.arrangement("ARR", placed, plans)
    assert arr["instances"] == [["A", 0, 0, "R0"], ["A", 0, 0, "MX"], ["A", 1920, 0, "MY"],
                                ["A", 1920, 0, "R180"]]
    assert arr["bbox_nm"] == [0, -5880, 1920, 5880]
