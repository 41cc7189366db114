"""Bounds by count, never by time: what a cell's characterisation and plan may
cost, from the code's own settings (shtick/bench/bounds.py, shtick/plan/route.py), and
proof that a run past a bound is reported. Nothing here measures seconds.

  ngspice   every library cell but the FCR switch has a bound (processes, transients,
            bisections) from its bench's constants; a static cell is one ngspice process
            with one transient per table point; a bisection (domino, flip-flop, toggle,
            state-machine benches) takes at most ceil(log2(BISECT_MAX_DIV)) trials
            whatever its bracket; a bisection that never
            passed or never failed, a loop without a written count, or trials that differ
            from the steps the deck set are reported.
  CP-SAT    every solve of the channel router runs under route.DET_LIMIT (deterministic
            time, a count of work); no library cell's solve stops at that limit (a solve
            that does, FEASIBLE or UNKNOWN, is counted in report.json's cpsat_at_limit).
"""
import math
from types import SimpleNamespace

import pytest

from shtick.bench import bounds, counts
from shtick.build import cpsat_work, plan_all, read_cells
from shtick.characterise import corners as C
from shtick.characterise import dynamic, flop
from shtick.characterise import netlist as char_netlist
from shtick.characterise.characterise import characterise_cell
from shtick.characterise.dynamic import CONSTRAINT_CLOCK_I, CONSTRAINT_DATA_I, DynBench
from shtick.characterise.flop import FlopBench
from shtick.characterise.fsm import Bisect
from shtick.netlist.cdl import parse_cdl
from shtick.plan import plan as P
from shtick.plan import route
from shtick.tech.frame import load_frame
from shtick.views.domino import classify
from shtick.views.logic import Logic, arcs

TT = C.CORNERS["tt"]


def lib_cell(name):
    return next(c for c in parse_cdl("cells/library.list") if c.name == name)


# -- ngspice -----------------------------------------------------------------------------
def test_caps_follow_the_benches_constants():
    """The caps are the benches' settings, not figures typed here: a bisection stops at
    1/BISECT_MAX_DIV of its bracket, so it takes at most ceil(log2(BISECT_MAX_DIV))."""
    assert bounds.DOMINO_TRIALS == math.ceil(math.log2(dynamic.BISECT_MAX_DIV))
    assert bounds.FLOP_TRIALS == math.ceil(math.log2(flop.BISECT_MAX_DIV))
    assert bounds.NS == len(C.INDEX_SLEW_NS) and bounds.NL == len(C.INDEX_LOAD_PF)


def test_every_library_cell_but_the_switch_has_a_count_bound():
    """A new kind of cell gets a bound before it joins the library (the FCR switch has no
    timing: one small process of operating points and AC runs)."""
    for cell in parse_cdl("cells/library.list"):
        b = bounds.ngspice_bound(cell)
        if classify(cell) == "switch":
            assert b is None
            continue
        assert b is not None, cell.name
        assert b["processes"] >= 1 and b["transients"] >= 0, (cell.name, b)
        assert b["trials"] in (0, bounds.DOMINO_TRIALS, bounds.FLOP_TRIALS), (cell.name, b)


def test_inv_x1_tt_is_one_process_one_transient_per_point(monkeypatch):
    """inv_x1 at tt: exactly one ngspice process, one transient per (slew, load) point of
    its one arc, one operating point per input vector, no bisection. The schematic
    netlist: the deck's control script, which is what is counted, does not depend on it
    (the extracted one needs a verified build)."""
    monkeypatch.setattr(char_netlist, "NETLIST_SOURCE", "schematic")
    cell = lib_cell("inv_x1")
    with counts.recording() as runs:
        characterise_cell(cell, TT)
    got = counts.per_cell(runs)[("inv_x1", "tt")]
    b = bounds.ngspice_bound(cell)
    assert b["exact"] and b["processes"] == 1 and b["bisections"] == 0
    assert b["transients"] == len(arcs(cell)) * len(C.INDEX_SLEW_NS) * len(C.INDEX_LOAD_PF)
    assert (got["processes"], got["transients"], got["bisections"]) == \
        (b["processes"], b["transients"], 0)
    assert got["ops"] == 2 ** len(Logic(cell).inputs)   # leakage: one op per input vector
    assert got["unbounded_loops"] == 0 and got["conditional_analyses"] == 0
    assert bounds.check(cell, got) == []


def test_domino_first_process_meets_its_bound():
    """Every domino gate of the library: the first process's deck (written, not run) has
    one transient per clock-arc point per firing vector, per precharge point and per
    data-arc point per sensitising side vector, which is the bound's share for it; with
    the constraint bisections at their cap it is the whole bound. p_carry (four firing
    vectors, two side vectors per input) against the cell's own counts."""
    from shtick.characterise.dynamic import first_bench
    from shtick.views.domino import Domino
    grid = bounds.NS * bounds.NL
    seen = 0
    for cell in parse_cdl("cells/library.list"):
        if classify(cell) != "domino":
            continue
        d = Domino(cell)
        b, fires, sides = first_bench(cell, TT)
        w = counts.deck_work(b.deck("cell.sp"))
        first = len(fires) * grid + bounds.NS + sum(map(len, sides.values())) * grid
        assert w["transients"] == first, cell.name
        assert w["unbounded_loops"] == 0 and w["conditional_analyses"] == 0
        bound = bounds.ngspice_bound(cell)
        bisections = len(d.inputs) * 2 * bounds.CONSTRAINT_POINTS
        assert bound["transients"] == first + 2 * bisections * bounds.DOMINO_TRIALS, \
            cell.name
        if cell.name == "p_carry":
            assert (len(fires), [len(s) for s in sides.values()]) == (4, [2, 2, 2])
            assert w["transients"] == 4 * grid + bounds.NS + 6 * grid
        seen += 1
    assert seen == 10


@pytest.mark.parametrize("est_s", [1e-15, 1e-10, 1e-6])
def test_domino_constraint_bisections_capped(est_s):
    """Every constraint bisection of a domino gate's deck (tight and wide brackets, a data
    arc estimate from 1 fs to 1 us) is a `repeat` of at most DOMINO_TRIALS steps, one
    transient each; a 1 us bracket at BISECT_RES_S alone would take 19."""
    cell = lib_cell("n_and2")
    for wide in (False, True):
        b = DynBench(cell, TT)
        for p in b.dom.inputs:
            for i in CONSTRAINT_DATA_I:
                for j in CONSTRAINT_CLOCK_I:
                    for check in ("S", "H"):
                        b.add_constraint(check, p, i, j, est_s, wide=wide)
        w = counts.deck_work(b.deck("cell.sp"))
        steps = [x["steps"] for x in w["bisections"]]
        assert len(steps) == len(b.dom.inputs) * 2 * bounds.CONSTRAINT_POINTS
        assert all(1 <= s <= bounds.DOMINO_TRIALS for s in steps), steps
        assert w["transients"] == sum(steps) and w["unbounded_loops"] == 0
        assert w["conditional_analyses"] == 0
    assert sum(steps) <= bounds.ngspice_bound(cell)["transients"]


@pytest.mark.parametrize("nominal_s", [1e-12, 3e-10, 1e-6])
def test_flop_bisections_capped(nominal_s):
    """tspc_dff's constraint and pulse-width bisections: at most FLOP_TRIALS steps each,
    whatever the nominal CLK -> Q that sizes their brackets."""
    cell = lib_cell("tspc_dff")
    b = FlopBench(cell, TT)
    ff = b.ff
    for p in ff.inputs:
        for check in ("S", "H"):
            for de in ("rise", "fall"):
                for i in CONSTRAINT_DATA_I:
                    for j in CONSTRAINT_CLOCK_I:
                        b.add_constraint(check, p, de, i, j, nominal_s)
    for level in ("high", "low"):
        for stored in (0, 1):
            b.add_pulse_width(level, stored, nominal_s)
    w = counts.deck_work(b.deck("cell.sp"))
    steps = [x["steps"] for x in w["bisections"]]
    bound = bounds.ngspice_bound(cell)
    assert len(steps) == bound["bisections"]
    assert all(1 <= s <= bounds.FLOP_TRIALS for s in steps), steps
    assert w["transients"] == sum(steps) and w["unbounded_loops"] == 0
    assert w["conditional_analyses"] == 0


@pytest.mark.parametrize("width_s", [1e-15, 2e-12, 1e-9, 1e-6, 1.0])
def test_python_driven_bisections_capped(width_s):
    """The state-machine benches bisect from Python (one round of ngspice processes per
    step): a bracket of any width takes at most FLOP_TRIALS rounds after its two ends."""
    assert 1 <= flop.bisect_steps(width_s) <= bounds.FLOP_TRIALS
    assert Bisect("k", 0.0, width_s, add=None).steps <= bounds.FLOP_TRIALS


def _one_bisection_deck():
    cell = lib_cell("n_and2")
    b = DynBench(cell, TT)
    b.add_constraint("S", b.dom.inputs[0], CONSTRAINT_DATA_I[0], CONSTRAINT_CLOCK_I[0], 1e-10)
    return cell, b.deck("cell.sp")


def _record(deck, results):
    w = counts.deck_work(deck)
    w["bisections"] = counts.bisection_results(w["bisections"], results)
    return dict(w, cell="n_and2", corner="tt", bench="DynBench", results=1)


def test_a_bisection_that_never_converged_is_reported():
    """A bisection whose every trial failed ran to its cap without finding the boundary:
    the counts say so and the bound check names it, unless the same point ran again and
    converged (the domino bench's wide re-run)."""
    cell, deck = _one_bisection_deck()
    steps = counts.deck_work(deck)["bisections"][0]["steps"]
    tag = counts.deck_work(deck)["bisections"][0]["tag"]
    failed = f"{tag} 1e-10 2e-10 0 {steps}\n"
    got = counts.per_cell([_record(deck, failed)])[("n_and2", "tt")]
    assert got["not_converged"] == [[tag, 0, steps]]
    problems = bounds.check(cell, got)
    assert any("never passed or never failed" in p for p in problems), problems
    # run again and converged: the miss is the bench's own re-run, accepted
    good = f"{tag} 1e-10 2e-10 3 {steps - 3}\n"
    both = counts.per_cell([_record(deck, failed), _record(deck, good)])[("n_and2", "tt")]
    assert bounds.check(cell, both) == []


def test_trials_that_differ_from_the_steps_are_reported():
    cell, deck = _one_bisection_deck()
    b = counts.deck_work(deck)["bisections"][0]
    extra = f"{b['tag']} 1e-10 2e-10 {b['steps']} 5\n"
    got = counts.per_cell([_record(deck, extra)])[("n_and2", "tt")]
    assert got["trials_not_steps"] == [b["tag"]]
    assert got["max_trials"] == b["steps"] + 5 > bounds.DOMINO_TRIALS
    problems = bounds.check(cell, got)
    assert any("differ from their steps" in p for p in problems)
    assert any("trials > cap" in p for p in problems)


def test_a_loop_without_a_count_is_reported():
    cell, deck = _one_bisection_deck()
    looped = deck.replace("set noaskquit\n", "set noaskquit\nlet n = 0\nwhile n < 3\n"
                          "tran 1p 1n\nlet n = n + 1\nend\n", 1)
    w = counts.deck_work(looped)
    assert w["unbounded_loops"] == 1
    got = counts.per_cell([_record(looped, "")])[("n_and2", "tt")]
    assert any("without a written count" in p for p in bounds.check(cell, got))


def test_an_analysis_inside_an_if_is_reported():
    cell, deck = _one_bisection_deck()
    cond = deck.replace("set noaskquit\n", "set noaskquit\nlet n = 1\nif n > 0\n"
                        "tran 1p 1n\nend\n", 1)
    w = counts.deck_work(cond)
    assert w["conditional_analyses"] == 1
    got = counts.per_cell([_record(cond, "")])[("n_and2", "tt")]
    assert any("inside an `if`" in p for p in bounds.check(cell, got))


def test_a_deck_that_cannot_be_counted_is_reported_not_raised():
    """Counting never stops a characterisation: a deck the counter cannot read is
    recorded as uncountable, and the bound check names it."""
    cell, deck = _one_bisection_deck()
    bench = SimpleNamespace(cell=cell, corner=TT)
    with counts.recording() as runs:
        counts.ngspice_run(bench, deck.replace("set noaskquit\n", "set noaskquit\nend\n", 1), "")
    got = counts.per_cell(runs)[("n_and2", "tt")]
    assert got["uncountable"]
    assert any("could not be counted" in p for p in bounds.check(cell, got))


def test_transients_in_a_repeat_count_once_per_pass():
    deck = ("* t\n.control\nset noaskquit\nrepeat 3\nrepeat 2\ntran 1p 2n\nend\nop\nend\n"
            "tran 1p 1n\nquit\n.endc\n.end\n")
    w = counts.deck_work(deck)
    assert (w["transients"], w["ops"]) == (7, 3)
    assert w["sim_time_s"] == pytest.approx(3 * 2 * 2e-9 + 1e-9)


# -- CP-SAT ------------------------------------------------------------------------------
def test_every_solve_runs_under_the_routers_limit():
    """Plans of a few cells (plan only): every CP-SAT solve was given route.DET_LIMIT, and
    each cell's work is recorded (solves, deterministic time, none at the limit)."""
    frame = load_frame()
    cells = {c.name: c for c in read_cells("cells/library.list", frame)}
    work = {}
    route.SOLVES.clear()
    plan_all([cells[n] for n in ("inv_x1", "buf_x2", "n_and2")], frame, 1, work)
    for name, w in work.items():
        assert w["cpsat_solves"] >= 1, name
        assert w["cpsat_limit"] == route.DET_LIMIT, name
        assert w["cpsat_at_limit"] == 0, (name, w)
        assert 0 < w["cpsat_max_det_time"] <= w["cpsat_det_time"] < route.DET_LIMIT
    assert all(s["limit"] == route.DET_LIMIT for s in route.SOLVES)


def _first_layout(name):
    frame = load_frame()
    cell = next(c for c in read_cells("cells/library.list", frame) if c.name == name)
    fs = P.fingers(cell, frame)
    pf = [f for f in fs if f.kind == "p"]
    nf = [f for f in fs if f.kind == "n"]
    lay, _cols, _key = next(P._layouts(frame, cell, [], P.candidates(pf, nf)))
    return frame, cell, lay, frame.template["pins"]["min_m2_access"]


def test_a_solve_stopped_at_its_limit_is_reported():
    """n_and2's first layout routes (OPTIMAL) under the router's limit; given a limit far
    below the work it needs, the same solve stops there and is counted at the limit."""
    frame, cell, lay, k = _first_layout("n_and2")
    route.SOLVES.clear()
    assert route._route(frame, lay, cell, k, None, False) is not None
    ok = cpsat_work(route.SOLVES)
    assert ok["cpsat_at_limit"] == 0 and ok["cpsat_limit"] == route.DET_LIMIT
    route.SOLVES.clear()
    starved = ok["cpsat_det_time"] / 100
    assert route._route(frame, lay, cell, k, starved, False) is None
    w = cpsat_work(route.SOLVES)
    assert (w["cpsat_solves"], w["cpsat_at_limit"], w["cpsat_limit"]) == (1, 1, starved)


@pytest.mark.kit
def test_library_plans_within_the_cpsat_limit(library):
    """Every library cell of the session's build (report.json via build.json): its solves
    ran under route.DET_LIMIT, none stopped at it, and no solve used more than it."""
    cells = library["report"]["cells"]
    assert cells
    for name, r in cells.items():
        assert r["cpsat_limit"] == route.DET_LIMIT, name
        assert r["cpsat_at_limit"] == 0, (name, r["cpsat_solves"])
        assert r["cpsat_max_det_time"] < route.DET_LIMIT, name
        assert r["cpsat_det_time"] <= r["cpsat_solves"] * route.DET_LIMIT, name
