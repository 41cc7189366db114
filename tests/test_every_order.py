"""Rows of a few fingers are searched in every order (template [plan] exhaustive_fingers):
the planner reaches the narrowest routable order the exhaustive benchmark finds, where the
Euler-trail candidates alone stop wider."""
import itertools
from pathlib import Path

import pytest

from shtick.bench.narrowest import narrowest
from shtick.build import read_cells
from shtick.placement.columns import BREAK, candidates, every_row_order
from shtick.plan import plan as planner
from shtick.plan.geometry import layout_columns
from shtick.tech.frame import load_frame
from shtick.topology.euler import Finger, fingers
from shtick.topology.fold import fold

CORPUS = Path(__file__).resolve().parents[1] / "tests" / "cases" / "corpus"


@pytest.fixture(scope="module")
def frame():
    return load_frame()


def test_every_row_order_is_every_order_and_orientation():
    n = [Finger("M0", 0, "n", "A", "Y", "x", 740), Finger("M1", 0, "n", "B", "x", "VSS", 740),
         Finger("M2", 0, "n", "C", "Y", "VSS", 740)]
    seqs = every_row_order(n)
    assert len(seqs) == len(list(itertools.permutations(n))) * 2 ** len(n)
    for s in seqs:
        placed = [p for p in s if p is not BREAK]
        assert sorted(p.finger.device for p in placed) == ["M0", "M1", "M2"]
        for a, b in zip(s, s[1:]):
            assert BREAK in (a, b) or a.right == b.left     # shared only where the nets meet
            assert not (a is BREAK and b is BREAK)
        for a, b in zip(placed, placed[1:]):
            if a.right != b.left:
                assert s[s.index(a) + 1] is BREAK           # a break wherever they do not
    # two fingers that look alike (one device's two fingers) give one sequence, not two
    twin = [Finger("M0", 0, "n", "A", "Y", "VSS", 740), Finger("M0", 1, "n", "A", "Y", "VSS", 740)]
    assert len(every_row_order(twin)) == 4      # Y-VSS-Y, VSS-Y-VSS, and two with a break


def test_the_plan_reaches_the_narrowest_order(frame):
    """c_nand2_x2: the ranked candidates route at 5.28 um at best; every order of its rows
    holds a 4.32 um one that routes, the benchmark's narrowest, and the plan takes it."""
    cell = read_cells(CORPUS / "c_nand2_x2.cdl", frame)[0]
    folded = fold(cell, frame)
    fs = fingers(folded, frame)
    ranked = candidates([f for f in fs if f.kind == "p"], [f for f in fs if f.kind == "n"])
    plan = planner.plan_cell(cell, frame)
    best = narrowest(cell, frame)
    assert plan["width_nm"] == best["width_nm"] == 4320
    # no ranked candidate of that width routes: the plan came from the other orders
    from shtick.plan.route import route
    k = frame.template["pins"]["min_m2_access"]
    at = [c for c in ranked if layout_columns(frame, *c, folded).width == 4320]
    assert all(route(frame, layout_columns(frame, *c, folded, offset=o), folded, k) is None
               for c in at for o in range(0, frame.site, 4 * frame.grid)
               if layout_columns(frame, *c, folded, offset=o).width == 4320)
