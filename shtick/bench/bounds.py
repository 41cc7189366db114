"""Count bounds of one cell's characterisation at one corner, from the benches' own settings.

Every figure is computed from the constants the benches use (table indices, constraint
points, bisection caps), never from a measurement, so a bound moves only when the code
does. Counts come from shtick.bench.counts (what ngspice ran).

  static cells (characterise.characterise_cell): one ngspice process; exactly one
      transient per (arc, slew, load) point of the 7 x 7 table, no bisection.
  domino gates (dynamic.characterise_domino): a first process with one transient per
      clock-arc point (firing vector x slew x load: every vector that fires the gate), per
      precharge point (slew) and per data-arc point (input x sensitising side vector x
      slew x load); a second with one bisection per (input, setup/hold, data slew, clock
      slew), each at one side vector; a third only for points whose tight bracket missed
      the boundary, run again wide (at most all of them). A bisection halves its bracket
      down to BISECT_RES_S or 1/BISECT_MAX_DIV of it, so it takes at most
      ceil(log2(BISECT_MAX_DIV)) trials (6), one transient each, whatever the bracket.
  flip-flops (flop.characterise_flop): a first process (clock arcs slew x load, clock power
      slew x stored 0/1, data power input x slew), the leakage states (one transient and
      one operating point per level of the clock and the data inputs), and one of
      constraints (input x setup/hold x data edge x data slew x clock
      slew) and pulse widths (high/low x stored 0/1): at most ceil(log2(flop.BISECT_MAX_DIV))
      trials (7) each.

  toggle flip-flops (toggle.characterise_toggle): the clock-slew check (slew x the
      smallest and largest load), the arcs (output x slew x load) with the two pulse-width
      bisections, the leakage states (one transient per clock level and stored value):
      three processes.
  state machines (fsm.characterise_fsm, fsm.JOBS processes at a time): the clock-slew
      check and the arcs (each at most fsm.JOBS processes), the bisections driven from
      Python in lock-step rounds (one round for both ends of every bracket, then at most
      FLOP_TRIALS rounds, at most fsm.JOBS processes each; every trial one transient) and
      the leakage states (one process, one transient per reached state, clock level and
      data vector). Its per-point trial cap shows as rounds.

The FCR switch is not bounded here (its bench is counted all the same).
"""
import math

from shtick.characterise import corners as C
from shtick.characterise import dynamic, flop, fsm
from shtick.characterise.characterise import kind as static_kind
from shtick.views.domino import Domino, classify
from shtick.views.fsm import StateMachine
from shtick.views.logic import arcs
from shtick.views.tspc import Flop

NS, NL = len(C.INDEX_SLEW_NS), len(C.INDEX_LOAD_PF)
CONSTRAINT_POINTS = len(dynamic.CONSTRAINT_DATA_I) * len(dynamic.CONSTRAINT_CLOCK_I)
PULSE_LEVELS = 2                # min_pulse_width high and low
PULSE_WIDTHS = PULSE_LEVELS * 2  # x stored (0, 1): the flip-flop's


def trial_cap(max_div):
    """Most trials of one bisection stopped at 1/max_div of its bracket (or earlier)."""
    return math.ceil(math.log2(max_div))


DOMINO_TRIALS = trial_cap(dynamic.BISECT_MAX_DIV)
FLOP_TRIALS = trial_cap(flop.BISECT_MAX_DIV)


def ngspice_bound(cell):
    """{kind, processes, transients, bisections, trials (per bisection), exact} for one
    characterisation of `cell` at one corner; None for a cell this module does not bound.
    `exact`: the counts must equal the bounds (no bisection, no re-run)."""
    k = classify(cell)
    if not k:
        n_arcs = len(arcs(cell)) if static_kind(cell) == "logic" else 0
        return {"kind": "static", "processes": 1, "transients": n_arcs * NS * NL,
                "bisections": 0, "trials": 0, "exact": True}
    if k == "domino":
        d = Domino(cell)
        n_in = len(d.inputs)
        n_side = sum(len(d.side_vectors(p)) for p in d.inputs)
        first = len(d.fire_vectors()) * NS * NL + NS + n_side * NS * NL
        per_run = n_in * 2 * CONSTRAINT_POINTS
        return {"kind": "domino", "processes": 3,
                "transients": first + 2 * per_run * DOMINO_TRIALS,
                "bisections": 2 * per_run, "trials": DOMINO_TRIALS, "exact": False}
    if k == "flop":
        ff = Flop(cell)
        if ff.uses_state():
            return {"kind": "toggle", "processes": 3,
                    "transients": 2 * NS + len(ff.outputs) * NS * NL
                    + PULSE_LEVELS * FLOP_TRIALS + 2 * 2,
                    "bisections": PULSE_LEVELS, "trials": FLOP_TRIALS, "exact": False}
        n_in = len(ff.inputs)
        first = NS * NL + 2 * NS + n_in * NS
        leak = 2 ** (n_in + 1)
        nb = n_in * 2 * 2 * CONSTRAINT_POINTS + PULSE_WIDTHS
        return {"kind": "flop", "processes": 3,
                "transients": first + leak + nb * FLOP_TRIALS,
                "bisections": nb, "trials": FLOP_TRIALS, "exact": False}
    if k == "fsm":
        m = StateMachine(cell)
        items = len(m.inputs) * 2 * 2 * CONSTRAINT_POINTS + PULSE_LEVELS
        rounds = 1 + FLOP_TRIALS
        return {"kind": "fsm", "processes": fsm.JOBS * (2 + rounds) + 1,
                "transients": 2 * NS + len(m.outputs) * NS * NL + 1
                + len(m.states) * 2 * len(m.vectors()) + items * (2 + FLOP_TRIALS),
                "bisections": 0, "trials": 0, "exact": False}
    return None


def check(cell, counted):
    """Problems of one cell's counted work (shtick.bench.counts.per_cell) against its
    bound: [] when every count is within it. A bisection that did not converge is a
    problem except where the bench accepts it: a domino gate's tight bracket (re-run wide)
    and a flip-flop's pulse width whose every trial passed (its smallest trial reported)."""
    b = ngspice_bound(cell)
    out = []
    if counted["uncountable"]:
        out.append(f"decks that could not be counted: {counted['uncountable']}")
    if counted["unbounded_loops"]:
        out.append(f"{counted['unbounded_loops']} loop(s) without a written count")
    if counted["conditional_analyses"]:
        out.append(f"{counted['conditional_analyses']} analysis line(s) inside an `if` "
                   "(counted as if they ran)")
    if counted["trials_not_steps"]:
        out.append(f"bisections whose trials differ from their steps: {counted['trials_not_steps']}")
    if b is None:
        return out
    for key in ("processes", "transients", "bisections"):
        over = counted[key] != b[key] if b["exact"] else counted[key] > b[key]
        if over:
            out.append(f"{key} {counted[key]} {'!=' if b['exact'] else '>'} bound {b[key]}")
    if counted["max_trials"] > b["trials"]:
        out.append(f"a bisection took {counted['max_trials']} trials > cap {b['trials']}")
    bad = [n for n in counted["not_converged"] if not accepted_one_sided(b["kind"], n, counted)]
    if bad:
        out.append(f"bisections that never passed or never failed [tag, passes, fails]: {bad}")
    return out


def accepted_one_sided(kind, item, counted):
    """A one-sided bisection [tag, passes, fails] that the bench itself accepts (see check):
    a flip-flop's (or toggle flip-flop's) pulse width whose every trial passed, or a domino constraint whose tight
    run missed and which ran again (wide) and converged there."""
    tag, passes, _fails = item
    f = tag.split()
    if kind in ("flop", "toggle") and f[0] == "W":
        return bool(passes)
    if kind == "domino" and f[0] in ("S", "H"):
        misses = sum(1 for n in counted["not_converged"] if n[0] == tag)
        return misses < counted["tag_runs"].get(tag, 0)
    return False
