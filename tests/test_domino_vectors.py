"""A domino gate's tables are the worst case over the data vectors that exercise each arc.

A Liberty delay is read by every timer as the arc's largest (its worst sensitising state).
A domino clock arc fires under several data vectors (an OR or a carry with one branch
conducting, or several in parallel), a data arc under several side vectors (a carry input
at the top or the bottom of its stack), and no one vector is the slowest everywhere. So
shtick.characterise.dynamic simulates every table point under every such vector and keeps
the largest (worst_tables), and its re-simulation check (domino_resim_rows) picks its own
vectors, all those that fire the gate, and judges the table against the slowest.

* The selection (fast): worst_tables and constraint_vector on unequal inputs given in both
  orders, and domino_resim_rows on simulations given in both orders, fail when the least
  is taken for the largest.
* The view of the vectors (fast): every vector that fires each cell of cells/dynamic.cdl,
  and every side vector that sensitises each of its inputs, from its transistors.
* The case (kit): the arcs of tests/fixtures/domino_firing_vectors/case.toml, each of its
  firing vectors simulated at its slew and load at tt and ss on the session's extracted
  cell; the committed Liberty table at that point must be at least the largest delay
  within the specification's re-simulation tolerance (checks.RESIM_TOL).
"""
import tomllib
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise.checks import RESIM_TOL, bilinear, read_liberty, table_arrays
from shtick.characterise.dynamic import (clock_arc_vectors, constraint_vector,
                                         domino_resim_rows, worst, worst_tables)
from shtick.netlist.cdl import parse_cdl
from shtick.views.domino import Domino, classify

ROOT = Path(__file__).resolve().parents[1]
CELLS = {c.name: c for c in parse_cdl(ROOT / "cells" / "library.list")}
CASE = ROOT / "tests" / "fixtures" / "domino_firing_vectors" / "case.toml"
LIBS = {k: ROOT / "lib" / f"{C.CORNERS[k].library}.lib" for k in ("tt", "ss")}


# -- the selection, on unequal inputs in both orders --------------------------------------
def test_worst_tables_takes_the_largest_at_each_point_in_either_order():
    """Two vectors' tables that cross (each the slower at some points): the worst table
    is the larger at every point, whichever vector comes first."""
    slow_first = [[1.0, 2.0], [5.0, 0.5]]
    slow_last = [[3.0, 1.0], [4.0, 0.7]]
    want = [[3.0, 2.0], [5.0, 0.7]]
    assert worst_tables([slow_first, slow_last]) == want
    assert worst_tables([slow_last, slow_first]) == want
    assert worst([0.556, 0.738]) == worst([0.738, 0.556]) == 0.738


def test_worst_tables_keeps_points_no_vector_measured():
    """A table filled at the reference point only (the return-to-rest charge)."""
    a = [[None, None], [None, 2.0]]
    b = [[None, None], [None, 3.0]]
    assert worst_tables([a, b], skip_none=True) == [[None, None], [None, 3.0]]
    assert worst_tables([b, a], skip_none=True) == [[None, None], [None, 3.0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_constraint_vector_setup_at_the_slowest_hold_at_the_fastest(order):
    """Side vectors whose data arcs are (0.30 + 0.20) and (0.50 + 0.25) ns, in both orders:
    setup is bisected at the slower, hold at the faster."""
    arcs = [(0.30, 0.20), (0.50, 0.25)]
    given = [arcs[k] for k in order]
    slow, fast = given.index(arcs[1]), given.index(arcs[0])
    assert constraint_vector("S", given) == slow
    assert constraint_vector("H", given) == fast


def _evaluate_row(rows):
    (row,) = [r for r in rows if r[0] == "falling_edge" and r[1] == "cell_fall"]
    return row


@pytest.mark.parametrize("slow_first", [True, False])
def test_resim_rows_judge_the_slowest_vector_in_either_order(slow_first):
    """p_carry's committed tt clock-arc tables against two made-up simulations at a point
    off the grid: one equal to every table there, one whose evaluate delay is 30 % less
    (past RESIM_TOL). In either order the check judges each table against the slower
    and passes; judged against the faster alone, the evaluate table is refused."""
    lib = read_liberty(LIBS["tt"])
    cell = CELLS["p_carry"]
    d = Domino(cell)
    slew, load = 0.16, 0.03
    pin = lib.get_group("cell", cell.name).get_group("pin", d.output)
    slow = {name: bilinear(*table_arrays(lib, t.get_group(name)), slew, load)
            for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == d.clock
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
            if t.get_groups(name)}
    assert len(slow) == 4
    fast = dict(slow, cell_fall=slow["cell_fall"] * 0.7)
    sims = [(d.fire_vectors()[0], slow), (d.fire_vectors()[1], fast)]
    if not slow_first:
        sims.reverse()
    rows = domino_resim_rows(lib, cell, (slew, load, sims))
    assert len(rows) == 4 and all(r[-1] for r in rows), rows
    assert _evaluate_row(rows)[2] == pytest.approx(slow["cell_fall"])
    rows = domino_resim_rows(lib, cell, (slew, load, [(None, fast)]))
    assert [r[:2] for r in rows if not r[-1]] == [("falling_edge", "cell_fall")], rows


# -- the vectors, from the transistors ------------------------------------------------------
# The vectors that fire each cell (data inputs in pin order, counting order), written from
# the cells' functions (cells/dynamic.cdl): an AND with both inputs active, an OR with either,
# a carry with any two (p-type inputs active low)
FIRES = {"n_or2": ["01", "10", "11"], "p_or2": ["00", "01", "10"],
         "n_carry": ["011", "101", "110", "111"], "p_carry": ["000", "001", "010", "100"],
         "n_and2": ["11"], "p_and2": ["00"]}


@pytest.mark.parametrize("name", sorted(FIRES))
def test_every_firing_vector_is_listed(name):
    d = Domino(CELLS[name])
    got = ["".join(str(v[p]) for p in d.inputs) for v in d.fire_vectors()]
    assert got == FIRES[name]


def test_every_sensitising_side_vector_is_listed():
    """A carry input fires with either other input active alone (two paths through the
    stacks); an OR input with the other at rest; a sum input under two of the four legal
    vectors of the other pairs, each partner at rest."""
    d = Domino(CELLS["n_carry"])
    assert d.side_vectors("A") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    d = Domino(CELLS["p_carry"])
    assert d.side_vectors("CN") == [{"AN": 0, "BN": 1}, {"AN": 1, "BN": 0}]
    assert Domino(CELLS["p_or2"]).side_vectors("AN") == [{"BN": 1}]
    for c in CELLS.values():
        if classify(c) != "domino":
            continue
        d = Domino(c)
        for p in d.inputs:
            sides = d.side_vectors(p)
            assert sides and len({tuple(sorted(s.items())) for s in sides}) == len(sides)
            for s in sides:
                before = {**s, p: d.inactive}
                after = {**s, p: d.active}
                assert not d.fires(before) and d.fires(after), (c.name, p, s)
            if c.name.endswith("_sum"):
                assert len(sides) == 2, (c.name, p, sides)


# -- the case: every firing vector simulated against the committed tables -------------------
def _case_arcs():
    return tomllib.loads(CASE.read_text())["arc"]


def _table(lib, arc):
    pin = lib.get_group("cell", arc["cell"]).get_group("pin", arc["output"])
    t = next(t for t in pin.get_groups("timing")
             if str(t["related_pin"]).strip('"') == arc["related"]
             and str(t["timing_type"]).strip('"') == arc["timing_type"])
    return bilinear(*table_arrays(lib, t.get_group(arc["table"])), arc["slew"], arc["load"])


def test_case_lists_every_firing_vector():
    """The case's vectors are every vector that fires each cell (nothing left out)."""
    for arc in _case_arcs():
        d = Domino(CELLS[arc["cell"]])
        key = lambda v: tuple(v[p] for p in d.inputs)       # noqa: E731
        assert sorted(map(key, arc["firing_vectors"])) == sorted(map(key, d.fire_vectors()))
        assert d.clock == arc["related"] and d.output == arc["output"]


@pytest.mark.kit
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_case_tables_hold_the_slowest_firing_vector(corner, clean_library):
    """Each arc of the case: its firing vectors simulated at the case's slew and load (one
    ngspice process per cell), the committed table at that point at least the largest
    delay within RESIM_TOL."""
    lib = read_liberty(LIBS[corner])
    bad = []
    for arc in _case_arcs():
        sims = clock_arc_vectors(CELLS[arc["cell"]], C.CORNERS[corner], arc["slew"],
                                 arc["load"], clean_library, vectors=arc["firing_vectors"])
        slowest = worst(v[arc["table"]] for _vec, v in sims)
        table = _table(lib, arc)
        if table < slowest * (1 - RESIM_TOL):
            bad.append((arc["cell"], arc["table"], f"table {table:.4f} ns",
                        [f"{v[arc['table']]:.4f}" for _vec, v in sims]))
    assert not bad, bad
