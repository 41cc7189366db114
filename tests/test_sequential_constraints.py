"""The sequential entries of the committed Liberty (setup and hold of every data input of
every clocked cell, the minimum pulse widths of its clock) against an independent bench
(shtick.characterise.sequential_check): bisections of its own in ngspice on the session's
extracted cells, at tt, ss and ff, at the constraint tables' first point, with its own
pass criteria (conftest.py's `sequential_figures`).

A table may lie below the bench's figure by tolerance_below and above it by tolerance_above
(the module says why the two differ and from which figure a factor of 2 fails); the case of
tests/fixtures/flop_setup_halved (tspc_dff's tt setup tables halved, as a fault in the setup
measurement would land) is caught, and so is one entry damaged at one corner alone.
"""
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise import sequential_check as S
from shtick.characterise.checks import read_liberty
from shtick.netlist.cdl import parse_cdl
from patches import patched_copy

pytestmark = pytest.mark.kit

ROOT = Path(__file__).resolve().parents[1]
CELLS = parse_cdl(ROOT / "cells" / "library.list")
SEQUENTIAL = [c for c in CELLS if S.kind_of(c)]
BY_NAME = {c.name: c for c in CELLS}
CORNERS = ("tt", "ss", "ff")
LIBS = {k: ROOT / "lib" / f"{C.CORNERS[k].library}.lib" for k in CORNERS}
CASE = ROOT / "tests" / "fixtures" / "flop_setup_halved"
GATE = "sequential entry against the independent bench"
STEP_S = 0.1e-12         # a gate case's distance from its limit


def rows(libs, figures):
    """Every row of every clocked cell at every corner of `libs` {corner: parsed Liberty}."""
    return [r for k, lib in libs.items() for c in SEQUENTIAL
            for r in S.compare(lib, c, k, figures[(c.name, k)])]


def failed(rs):
    return {(r.cell, r.corner, r.entry.key) for r in rs if not r.ok}


def table(rs):
    return "\n".join(f"{r.cell} {r.corner} {r.entry.key}: bench {r.bench_s * 1e12:.1f} ps "
                     f"(resolution {r.res_s * 1e12:.2f}), table {r.table_s * 1e12:.1f} ps, "
                     f"allowed -{r.below * 1e12:.1f} / +{r.above * 1e12:.1f}" for r in rs)


def with_value(corner, cell, key, value_s):
    """A fresh parse of the committed Liberty of `corner` (a copy) with one entry of `cell`
    set to `value_s`: a constraint table's first point, or a pulse width."""
    lib = read_liberty(LIBS[corner])
    e = next(e for e in S.entries(BY_NAME[cell]) if e.key == key)
    pin = lib.get_group("cell", cell).get_group("pin", e.pin)
    if e.kind == "width":
        pin[e.table] = value_s * 1e9
        return lib
    t = next(t for t in pin.get_groups("timing")
             if str(t["timing_type"]).strip('"') == e.timing_type and t.get_groups(e.table))
    tab = t.get_group(e.table)
    vals = tab.get_array("values")
    vals[0][0] = value_s * 1e9
    tab.set_array("values", vals)
    return lib


def test_every_sequential_group_is_benched():
    """Every setup/hold table and every min_pulse_width of the committed Liberty is an entry
    the bench measures, at every corner, and the bench's cells are the library's clocked
    ones (flip-flops, the toggle, the 2/3 cell, the domino gates)."""
    assert {"tspc_dff", "tspc_dffr", "tspc_div2", "tspc_div23", "n_and2", "p_sum"} <= \
        {c.name for c in SEQUENTIAL}
    for k in CORNERS:
        lib = read_liberty(LIBS[k])
        for g in lib.get_groups("cell"):
            found = set()
            for pin in g.get_groups("pin"):
                for lvl in ("high", "low"):
                    if f"min_pulse_width_{lvl}" in pin:
                        found.add(("width", pin.args[0], lvl))
                for t in pin.get_groups("timing"):
                    tt = str(t["timing_type"]).strip('"')
                    if tt.startswith(("setup_", "hold_")):
                        found |= {(tt.split("_")[0], pin.args[0], e) for e in ("rise", "fall")
                                  if t.get_groups(f"{e}_constraint")}
            want = {(e.kind, e.pin, e.edge) for e in S.entries(BY_NAME[g.args[0]])}
            assert found == want, (k, g.args[0], sorted(found ^ want))


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_agrees_with_the_bench(corner, sequential_figures):
    rs = rows({corner: read_liberty(LIBS[corner])}, sequential_figures)
    assert len(rs) == sum(len(S.entries(c)) for c in SEQUENTIAL)
    bad = [r for r in rs if not r.ok]
    assert not bad, "\n" + table(bad)


@pytest.mark.damage(36, "tspc_dff's tt setup_rising tables halved (tests/fixtures/"
                    "flop_setup_halved: its lib hunk applied to a copy of lib/)",
                    "sequential entries against the independent bench")
def test_halved_setup_is_caught(tmp_path, sequential_figures):
    copy = patched_copy(CASE / "halved-setup.patch", ROOT, tmp_path, include="lib/*")
    libs = {k: read_liberty(copy / "lib" / LIBS[k].name) if k == "tt" else
            read_liberty(LIBS[k]) for k in CORNERS}
    assert failed(rows(libs, sequential_figures)) == {
        ("tspc_dff", "tt", "setup:D:rise"), ("tspc_dff", "tt", "setup:D:fall")}


@pytest.mark.damage(37, "ss Liberty with tspc_dffr's RN hold_rising fall_constraint doubled "
                    "at its first point", "sequential entries against the independent bench")
def test_one_entry_at_one_corner_is_caught_alone(sequential_figures):
    """One entry of one pin at one corner damaged: that row fails, every other row of every
    corner passes."""
    key = "hold:RN:fall"
    bench, _res = sequential_figures[("tspc_dffr", "ss")][key]
    assert bench < 0           # doubling a negative hold makes it optimistic
    committed = read_liberty(LIBS["ss"])
    value = S.liberty_value(committed, "tspc_dffr",
                            next(e for e in S.entries(BY_NAME["tspc_dffr"]) if e.key == key))
    libs = {k: read_liberty(LIBS[k]) for k in CORNERS}
    libs["ss"] = with_value("ss", "tspc_dffr", key, 2 * value)
    assert failed(rows(libs, sequential_figures)) == {("tspc_dffr", "ss", key)}


def _limit_case(side, past):
    """(side, past): a table at the optimistic (below) or pessimistic (above) limit of
    tspc_dff's tt setup of D rising, STEP_S inside it or past it."""
    return pytest.param(side, past, id=f"{side}-{'past' if past else 'inside'}",
                        marks=pytest.mark.gate(
                            GATE, f"table >= bench - tolerance_below" if side == "below" else
                            "table <= bench + tolerance_above",
                            f"tspc_dff tt setup D rise, 0.1 ps {'past' if past else 'inside'} "
                            f"the {side} limit", "fail" if past else "pass"))


@pytest.mark.parametrize("side,past", [_limit_case(s, p) for s in ("below", "above")
                                       for p in (False, True)])
def test_tolerance_limits(side, past, sequential_figures):
    key = "setup:D:rise"
    bench, res = sequential_figures[("tspc_dff", "tt")][key]
    if side == "below":
        value = bench - S.tolerance_below(bench, res) + (-STEP_S if past else STEP_S)
    else:
        value = bench + S.tolerance_above(bench, res) + (STEP_S if past else -STEP_S)
    lib = with_value("tt", "tspc_dff", key, value)
    (row,) = [r for r in S.compare(lib, BY_NAME["tspc_dff"], "tt",
                                   sequential_figures[("tspc_dff", "tt")])
              if r.entry.key == key]
    assert row.ok is (not past), table([row])


@pytest.mark.parametrize("halved,expect", [
    pytest.param(False, "pass", id="unchanged"),
    pytest.param(True, "fail", id="halved")])
def test_factor_two_floor(halved, expect):
    """A bench figure just above factor_two_floor: its table halved fails, unchanged passes
    (with the flip-flops' resolution); just below the floor a halved table still passes."""
    res = S.RES_S
    e = S.Entry("setup", "D", "CLK", "rise", "setup_rising")
    above = S.factor_two_floor(res) + STEP_S
    below = S.factor_two_floor(res) - STEP_S
    row = S.Row("c", "tt", e, above, res, above / 2 if halved else above)
    assert row.ok is (expect == "pass")
    assert S.Row("c", "tt", e, below, res, below / 2).ok


@pytest.mark.parametrize("sign", [1, -1], ids=["table-below", "table-above"])
def test_optimistic_side_is_the_tight_one(sign):
    """A table the same distance from the bench fails below it (optimistic) and passes above
    it (pessimistic): the two limits are not swapped."""
    e = S.Entry("hold", "D", "CLK", "fall", "hold_rising")
    bench, res = -70e-12, 1e-12
    d = (S.tolerance_below(bench, res) + S.tolerance_above(bench, res)) / 2
    row = S.Row("c", "tt", e, bench, res, bench - sign * d)
    assert row.ok is (sign == -1)


@pytest.mark.parametrize("a,b", [((2.0e-10, 0.0), (2.7e-10, 1e-12)),
                                 ((2.7e-10, 1e-12), (2.0e-10, 0.0))])
def test_a_flops_width_is_the_larger_of_its_two_captures(a, b):
    assert S.larger([a, b]) == (2.7e-10, 1e-12)


@pytest.mark.parametrize("wy,wn", [(3e-10, 4e-10), (4e-10, 3e-10)])
def test_precharge_width_is_the_later_of_output_and_node(wy, wn):
    assert S.later(wy, wn) == 4e-10
