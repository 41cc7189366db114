"""An independent bench for the sequential entries of a Liberty: setup and hold of every data
input of every clocked cell, and the minimum pulse widths of its clock, measured on the
Magic-extracted cell by bisections of its own in ngspice and compared with the tables.

Cells: the edge-triggered flip-flops and the toggle (shtick.views.tspc.Flop), the cells with
several state bits (shtick.views.fsm.StateMachine) and the domino gates, whose checks are to
the closing edge of evaluate (shtick.views.domino.Domino; docs/dynamic-views.md).

Nothing of the characterisation benches (shtick.characterise.flop, toggle, fsm, dynamic) is
used: not their decks, sources, start-up, brackets, bisection or pass criteria. Shared is
only what both must agree on: the cell's function read from its transistors (shtick.views),
its extracted netlist (shtick.characterise.netlist), the kit's models and the corners.

Point. Every constraint at the tables' first point, data and clock slew POINT_NS (20-80 %),
every output loaded by LOAD_PF (the reference load), against the table interpolated there.
Pulse widths at the clock slew the tables state (docs/dynamic-views.md): WIDTH_SLEW_NS for
the flip-flops, the toggle and the state machines, DOMINO_WIDTH_SLEW_NS for the domino gates.

Every run starts from power-up (all nodes at 0 V, the supply and the first input levels
ramping up over POWER_UP_S) with no operating point, then clock cycles that set the state.

Criteria (a trial passes when ...):
  flip-flops and state machines, setup and hold: every output that the capturing edge moves
      has crossed 50 % towards its new value by the clock's 50 % + PUSHOUT x its reference
      clock -> output delay, and every output ends the run within SETTLED x VDD of the rail
      the captured value gives (a late or a wrong capture fails). The reference is the same
      capture with the data at its captured level from EARLY_S before the edge to the end.
      Setup = the least (clock 50 % - data 50 %) that passes, the data moving to the
      captured level before the edge; hold = the least (data 50 % - clock 50 %) that passes,
      the data leaving the captured level after it. Before the capture: one cycle storing
      the other value (a flip-flop); WARMUP_CYCLES cycles, the synchronising word and the
      shortest vector sequence after which the input alone changes an output at the next
      edge (a state machine, its outputs predicted from the state machine);
  domino gates (the tables' documented meaning): setup passes when the output reaches
      (1 - SETTLED) of its swing before the precharge takes it back; hold passes when data
      arriving for the next cycle leaves no glitch above SETTLED of the swing; each
      bisected under every side vector that sensitises the input, the largest kept (the
      constraint every vector needs);
  pulse widths, by bisection of the clock level's width x (50 % to 50 %): a flip-flop, one
      pulse completes a capture of a value (its outputs end within SETTLED of it), the
      larger of the two values' widths kept; the toggle, its state output flips and every
      output settles after each of WIDTH_PULSES pulses; a state machine, its outputs follow
      the state machine after each of WIDTH_PULSES cycles. When the narrowest drawable
      pulse (ramps touching) passes, it is the figure. Domino gates (their documented
      meaning, measured, no bisection): evaluate = clock edge 50 % to the output at
      (1 - SETTLED) of its swing; precharge = clock edge 50 % to the output and the dynamic
      node both back within SETTLED of their precharge levels (the later of the two); under
      every firing vector, the largest kept.

Bisection: at most steps_for(bracket, RES_S) halvings (RES_WIDE_S for the domino gates and
the widths), stopping early once the bracket is below RES_REL of its passing end; the ends
are not simulated, but one trial at least must have passed and one failed, or the run is an
error naming the cell and the entry. The figure is the passing end of the final bracket,
its resolution the bracket's width. One ngspice process per cell and corner runs them all.

Tolerance (tolerance_below / tolerance_above). A characterisation reports the passing end of
its own final bracket, so its table lies above the boundary it measured, by up to that
bracket, and never below it but for the two benches' precision. A table may therefore lie
  below the bench (optimistic: the cell needs more than the Liberty says) by at most
      TOL_ABS_S + 2 x the bench's resolution + TOL_REL x |bench|,
  above it (pessimistic) by at most that + TABLE_BRACKET_S, the largest final bracket of
      the characterisation at this point (its bisections stop at 1/128, the domino gates'
      at 1/64, of starting brackets under 4 ns and 2 ns: under 32 ps).
A table halved (or, for a negative hold, doubled) is optimistic and fails whenever
|bench| > (TOL_ABS_S + 2 x resolution) / (1/2 - TOL_REL): about 14 ps at the flip-flops'
1 ps resolution (`factor_two_floor`). A positive table doubled is pessimistic and fails
whenever |bench| > (TOL_ABS_S + 2 x resolution + TABLE_BRACKET_S) / (1 - TOL_REL): about
42 ps; closer than that only a finer characterisation bracket can tell.
"""
import itertools
import math
import shutil
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from shtick.characterise import corners as C
from shtick.characterise.checks import bilinear, table_arrays
from shtick.characterise.netlist import canonical_netlist, netlist_file
from shtick.views.domino import Domino, classify
from shtick.views.fsm import StateMachine
from shtick.views.logic import Logic
from shtick.views.tspc import Flop

POINT_NS = C.INDEX_SLEW_NS[1]                  # data and clock slew: the tables' first index
LOAD_PF = C.INDEX_LOAD_PF[C.CAP_POINT[1]]      # on every output: the reference load
WIDTH_SLEW_NS = C.INDEX_SLEW_NS[2]             # the library's mid-low slew
DOMINO_WIDTH_SLEW_NS = C.INDEX_SLEW_NS[C.CAP_POINT[0]]   # the reference point's slew
FIXED_SLEW_NS = C.INDEX_SLEW_NS[2]             # every edge that is not measured
PUSHOUT = 1.1            # clock -> output may grow by 10 % before a constraint fails
SETTLED = 0.1            # of the supply: an output within this of a rail has settled
EARLY_S = 5e-9           # data this long before the edge: the reference capture
LEAD_S = 1.3e-9          # a trial's captured data arrives no earlier than this before it
START_S = 0.1e-9         # the first clock phase starts here (after the power-up)
PHASE_S = 1.2e-9         # a clock phase that is not measured, outputs sampled after it
PREFIX_PHASE_S = 0.6e-9  # a clock phase before a capture (nothing sampled in it)
VECTOR_AFTER_S = 0.15e-9  # a cycle's data vector starts this long after the clock's edge
DATA_AFTER_S = 0.6e-9    # a capture's data edges come this long after the idle edge
SETTLE_S = 2.0e-9        # observed after the last measured event
AFTER_S = 1.0e-9         # a capture trial observed this long after its latest data edge
RES_S = 1e-12            # bisection resolution, flip-flops and state machines
RES_WIDE_S = 5e-12       # bisection resolution, domino gates and pulse widths
RES_REL = 0.025          # ... or this fraction of |the figure|, whichever is larger
POWER_UP_S = 0.2e-9      # supply and first input levels ramp up from 0 V
TMAX_S = 20e-12          # transient step cap (every ramp's corners are breakpoints)
WIDTH_PULSES = 2         # pulses (cycles) per pulse-width trial of a toggle / state machine
WARMUP_CYCLES = 1        # cycles before a state machine's synchronising word
SEQ_MAX = 4              # longest vector sequence searched to reach a capturing state

TOL_ABS_S = 4e-12        # tolerance: absolute term ...
TOL_REL = 0.10           # ... and relative term (of |bench|) ...
TABLE_BRACKET_S = 32e-12  # ... and, above the bench, the characterisation's final bracket

# brackets (s): (failing end, passing end) of x for each check (flip-flops and state
# machines: CAPTURE_*)
CAPTURE_SETUP = (-0.5e-9, 1.0e-9)       # x = clock 50 % - data 50 %
CAPTURE_HOLD = (-1.0e-9, 0.6e-9)        # x = data 50 % - clock 50 %
DOMINO_SETUP = (-0.3e-9, 2.0e-9)     # x = closing edge 50 % - data 50 %
DOMINO_HOLD = (-2.0e-9, 0.5e-9)      # x = data 50 % - closing edge 50 %
DOMINO_EVAL_S = 2.4e-9               # evaluate phase of a domino constraint run
DOMINO_AFTER_S = 0.8e-9              # observed after the close (setup) or the data (hold)
WIDTH_SPAN_S = 1.5e-9                # pulse-width bracket above the narrowest pulse


def ramp_s(slew_ns):
    """0-100 % ramp (s) of a 20-80 % slew (ns)."""
    return slew_ns * 1e-9 * 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)


def steps_for(width_s, res_s):
    """Halvings of a bracket `width_s` wide down to `res_s` or below."""
    return max(1, math.ceil(math.log2(width_s / res_s)))


@dataclass(frozen=True)
class Entry:
    """One sequential entry of a cell's Liberty: `kind` setup / hold (of data pin `pin` to
    the clock `related`, for the data edge `edge`, timing_type `timing_type`) or width
    (`pin` the clock, `edge` 'high' / 'low')."""
    kind: str
    pin: str
    related: str
    edge: str
    timing_type: str

    @property
    def key(self):
        return f"{self.kind}:{self.pin}:{self.edge}"

    @property
    def table(self):
        return f"{self.edge}_constraint" if self.kind != "width" else \
            f"min_pulse_width_{self.edge}"


def kind_of(cell):
    """'flop', 'toggle', 'fsm' or 'domino' for a clocked cell with sequential entries,
    None otherwise."""
    k = classify(cell)
    if k == "flop":
        return "toggle" if Flop(cell).uses_state() else "flop"
    return k if k in ("fsm", "domino") else None


def entries(cell):
    """Every sequential entry of the cell its Liberty must hold."""
    kind = kind_of(cell)
    if kind is None:
        return []
    if kind == "domino":
        d = Domino(cell)
        ing = "rising" if d.close_edge() == "rise" else "falling"
        de = "rise" if d.active else "fall"
        out = [Entry(k, p, d.clock, de, f"{k}_{ing}") for p in d.inputs
               for k in ("setup", "hold")]
        clock = d.clock
    else:
        r = Flop(cell) if kind in ("flop", "toggle") else StateMachine(cell)
        ing = "rising" if r.edge == "rise" else "falling"
        out = [Entry(k, p, r.clock, e, f"{k}_{ing}") for p in r.inputs
               for k in ("setup", "hold") for e in ("rise", "fall")]
        clock = r.clock
    return out + [Entry("width", clock, clock, lvl, f"min_pulse_width_{lvl}")
                  for lvl in ("high", "low")]


# -- the deck ------------------------------------------------------------------------------
def _num(x):
    return f"{x:.9g}"


class Deck:
    """One ngspice deck of a cell: PWL sources on every input (rewritten with `alter`
    before each trial), LOAD_PF on every output, and the control lines the items add."""

    def __init__(self, cell, corner):
        self.cell, self.corner = cell, corner
        self.lg = Logic(cell)
        self.vdd = corner.vdd
        self.lines = []
        self.n = 0
        self.keys = {}          # echo tag -> (entry key, resolution s)

    def uid(self):
        self.n += 1
        return self.n

    def header(self, netlist_name):
        lg = self.lg
        rails = {lg.vdd: "VDD", lg.vss: "VSS"}
        out = [f"* independent sequential bench: {self.cell.name} at {self.corner.library}",
               f".lib {C.MODEL_LIB} {self.corner.section}",
               f".temp {self.corner.temp}",
               f".include {netlist_name}",
               f"XDUT {' '.join(rails.get(p, p) for p in self.cell.pins)} {self.cell.name}",
               f"VVDD VDD 0 PWL(0 0 {_num(POWER_UP_S)} {self.vdd})", "VVSS VSS 0 DC 0"]
        out += [f"V_{p} {p} 0 PWL(0 0 1 0)" for p in lg.inputs]
        out += [f"C_{o} {o} 0 {LOAD_PF * 1e-12:.6g}" for o in lg.outputs]
        return out

    # sources: levels {pin: 0/1} at t = 0 and edges {pin: [(t50, ramp s, new 0/1)]}; a t50
    # is a number or an ngspice expression (of a bisection variable)
    def sources(self, levels, edges, tag=""):
        v = self.vdd
        out = []
        for p in self.lg.inputs:
            lvl = levels[p]
            pts = [("0", 0.0), (_num(POWER_UP_S), v * lvl)]
            for n, (t50, r, new) in enumerate(edges.get(p, [])):
                if isinstance(t50, str):
                    a, b = f"ta{tag}_{p}_{n}", f"tb{tag}_{p}_{n}"
                    out += [f"let {a} = {t50} - {_num(r / 2)}",
                            f"let {b} = {t50} + {_num(r / 2)}"]
                    pts += [(f"$&{a}", v * lvl), (f"$&{b}", v * new)]
                else:
                    pts += [(_num(t50 - r / 2), v * lvl), (_num(t50 + r / 2), v * new)]
                lvl = new
            out.append(f"alter @V_{p}[pwl] = [ " + " ".join(f"{t} {_num(y)}" for t, y in pts)
                       + " ]")
        return out

    def tran(self, stop):
        """A transient from power-up, without an operating point (uic): every node and
        source starts at 0 V, the supply and the inputs' first levels ramp up over
        POWER_UP_S, and each run's first clock edges set every node it judges. (The DC
        solution of the floating nodes is slow to find and arbitrary.)"""
        return f"tran {_num(TMAX_S / 4)} {_num(stop)} 0 {_num(TMAX_S)} uic"

    def bisect(self, key, res, lo, hi, trial, all_pass=False):
        """Bisection of x in [lo (fails), hi (passes)]: `trial(k, x)` gives the lines of one
        trial, ending with `let ok_k = <1 pass / 0 fail>`. At most steps_for(hi - lo, res)
        halvings, each only while the bracket is wider than `res` and than RES_REL of
        |its passing end|; the ends are not simulated, but at least one trial must have
        passed and one failed (counted), or the boundary was not inside the bracket.
        `all_pass`: the failing end is the narrowest drawable pulse, simulated first; when
        it passes, it is the figure. Echo: tag, final bracket, passes, failures."""
        k = self.uid()
        x, L, H, W = f"x_{k}", f"lo_{k}", f"hi_{k}", f"w_{k}"
        P, F = f"np_{k}", f"nf_{k}"
        steps = steps_for(hi - lo, res)
        t = lambda: trial(k, x) + ["destroy all", "setplot const"]
        halve = [f"repeat {steps}",
                 f"let {W} = {RES_REL} * abs({H})", f"if {W} < {_num(res)}",
                 f"let {W} = {_num(res)}", "end",
                 f"if {H} - {L} > {W}", f"let {x} = ({L} + {H}) / 2", *t(),
                 f"if ok_{k} > 0.5", f"let {H} = {x}", f"let {P} = {P} + 1", "else",
                 f"let {L} = {x}", f"let {F} = {F} + 1", "end",
                 "end", "end"]
        self.lines += ["setplot const", f"let {L} = {_num(lo)}", f"let {H} = {_num(hi)}",
                       f"let ok_{k} = -1", f"let {P} = 0", f"let {F} = 0", f"let {W} = 0"]
        if all_pass:
            self.lines += [f"let {x} = {L}", *t(),
                           f"if ok_{k} > 0.5", f"let {H} = {L}", f"let {P} = 1",
                           f"let {F} = 1", "else", f"let {F} = 1", *halve, "end"]
        else:
            self.lines += halve
        self.keys[f"B{k}"] = (key, None)
        self.echo(f"B{k}", [L, H, P, F])

    def echo(self, tag, names):
        self.lines.append(f'echo "{tag} ' + " ".join(f"$&{n}" for n in names)
                          + '" >> results.txt')

    def deck(self, netlist_name):
        return "\n".join(self.header(netlist_name) + [".control", "set noaskquit"]
                         + self.lines + ["quit", ".endc", ".end"]) + "\n"

    def run(self, build_dir, work=None):
        """Run the deck on the cell's extracted netlist; {tag: [floats]}."""
        keep = work is not None
        work = Path(work) if keep else Path(tempfile.mkdtemp(prefix="shtick_seqchk_"))
        try:
            work, env = C.ngspice_dir(work)
            net = canonical_netlist(netlist_file(build_dir, self.cell, work / "cell.sp"))
            text = C.run_deck(work, env, self.deck(Path(net).name),
                              f"{self.cell.name} ({self.corner.name})")
            out = {}
            for line in text.splitlines():
                f = line.split()
                try:
                    out[f[0]] = [float(x) for x in f[1:]]
                except ValueError:
                    raise RuntimeError(f"{self.cell.name} ({self.corner.name}): a "
                                       f"measurement failed: {line}") from None
            return out
        finally:
            if not keep:
                shutil.rmtree(work, ignore_errors=True)


def _past_half(deck, vec, want):
    """ngspice condition: `vec` is past 50 % towards the level `want` (0/1)."""
    return f"({vec} gt {_num(deck.vdd / 2)})" if want else f"({vec} lt {_num(deck.vdd / 2)})"


def _settled(deck, vec, want):
    """ngspice condition: `vec` within SETTLED of the rail `want`."""
    v = deck.vdd
    return f"({vec} gt {_num((1 - SETTLED) * v)})" if want else \
        f"({vec} lt {_num(SETTLED * v)})"


def _edge(level_to):
    return "rise" if level_to else "fall"


# -- captures (flip-flops and state machines) -----------------------------------------------
@dataclass
class Capture:
    """A capture run: the clock edges and data before the capturing edge at `tc`, and what
    the outputs must do. `levels`, `clock` (edges), `data` {pin: [edges]} before the
    measured input's own edges; `old` / `new` {output: 0/1} before and after the capture."""
    levels: dict
    clock: list
    data: dict
    tc: float
    old: dict
    new: dict


def _clock_cycles(act, vecs, t0, first_data, phase=PHASE_S):
    """Clock and data for a known start: one cycle per vector of `vecs` (fixed slew, both
    phases `phase` long), the vector applied early in the idle phase before its active
    edge. Returns (clock edges, data edges {pin: [...]}, time the last idle phase starts,
    the data levels then)."""
    rf = ramp_s(FIXED_SLEW_NS)
    ck, data = [], {}
    level = dict(first_data)
    t = t0
    for n, v in enumerate(vecs):
        if n:
            for p, x in v.items():
                if x != level[p]:
                    data.setdefault(p, []).append((t + VECTOR_AFTER_S + rf / 2, rf, x))
                    level[p] = x
        ck += [(t + phase, rf, act), (t + 2 * phase, rf, 1 - act)]
        t += 2 * phase
    return ck, data, t, level


def _flop_capture(ff, inp, captured, lead):
    """A TSPC flip-flop: a first edge stores the other value, then the data goes to
    `captured` (at a time the caller sets) for the edge at tc, `lead` after the data may
    first move."""
    side, _ = ff.side_vector(inp)
    act = 1 if ff.edge == "rise" else 0
    v_old = dict(side, **{inp: 1 - captured})
    v_cap = dict(side, **{inp: captured})
    ck, data, t, _ = _clock_cycles(act, [v_old], START_S, v_old, PREFIX_PHASE_S)
    tc = t + DATA_AFTER_S + lead
    ck.append((tc, ramp_s(POINT_NS), act))
    q_old, q_new = ff.next_q(v_old), ff.next_q(v_cap)
    old = {o: q_old if ff.function(o) == "IQ" else 1 - q_old for o in ff.outputs}
    new = {o: q_new if ff.function(o) == "IQ" else 1 - q_new for o in ff.outputs}
    return Capture({ff.clock: 1 - act, **v_old}, ck, data, tc, old, new)


def capture_path(m, inp):
    """A state machine: (vectors that synchronise it and reach a state in which `inp`
    alone changes an output at the next edge, the side vector of that edge, that state).
    The prefix is WARMUP_CYCLES cycles of the synchronising word's first vector and the
    word; then the shortest sequence (up to SEQ_MAX vectors) found breadth first."""
    found = m.synchronising_word()
    if found is None:
        raise ValueError(f"{m.cell.name}: no synchronising word: no known state to start from")
    word, s0 = found
    prefix = [word[0]] * WARMUP_CYCLES + word
    vecs = m.vectors()
    for n in range(SEQ_MAX + 1):
        for seq in itertools.product(vecs, repeat=n):
            s = m.run(s0, list(seq))[-1] if seq else s0
            for side in vecs:
                a = m.step(dict(side, **{inp: 0}), s)
                b = m.step(dict(side, **{inp: 1}), s)
                if m.observe(a) != m.observe(b):
                    return prefix + list(seq), {p: x for p, x in side.items() if p != inp}, \
                        (m.run(s0, list(seq))[-1] if seq else s0)
    raise ValueError(f"{m.cell.name}: {inp} never changes an output at the next edge")


def _fsm_capture(m, inp, captured, lead):
    """A state machine: synchronised and brought to a state in which `inp` decides an
    output at the next edge (capture_path), then the data goes to `captured` (at a time the
    caller sets) for the edge at tc, `lead` after the data may first move."""
    path, side, s = capture_path(m, inp)
    act = 1 if m.edge == "rise" else 0
    v_cap = dict(side, **{inp: captured})
    v_pre = dict(side, **{inp: 1 - captured})
    ck, data, t, level = _clock_cycles(act, path, START_S, path[0], PREFIX_PHASE_S)
    # the capture cycle: the side vector and the input's other level early in the idle
    # phase, the data moves to `captured` where the caller sets
    rf = ramp_s(FIXED_SLEW_NS)
    for p, x in v_pre.items():
        if x != level[p]:
            data.setdefault(p, []).append((t + VECTOR_AFTER_S + rf / 2, rf, x))
    tc = t + DATA_AFTER_S + lead
    ck.append((tc, ramp_s(POINT_NS), act))
    new_state = m.step(v_cap, s)
    old = dict(zip(m.outputs, m.observe(s)))
    new = dict(zip(m.outputs, m.observe(new_state)))
    return Capture({m.clock: 1 - act, **path[0]}, ck, data, tc, old, new)


def add_capture_checks(deck, reader, capture):
    """Setup and hold of every data input of a flip-flop or state machine (`capture`:
    (input, captured value, lead s) -> Capture)."""
    clk = reader.clock
    cedge = reader.edge
    rd = ramp_s(POINT_NS)
    refs = {}
    for inp in reader.inputs:
        for cap in (0, 1):
            # the reference: the data at `cap` from EARLY_S before the edge to the end
            c = capture(inp, cap, EARLY_S)
            moved = [o for o in reader.outputs if c.old[o] != c.new[o]]
            k = deck.uid()
            refs[(inp, cap)] = (k, capture(inp, cap, LEAD_S), moved)
            if not moved:       # the end levels alone tell a wrong capture
                continue
            data = {p: list(e) for p, e in c.data.items()}
            data[inp] = data.get(inp, []) + [(c.tc - EARLY_S, rd, cap)]
            deck.lines += ["setplot const"] + [f"let dr_{k}_{o} = -1" for o in moved]
            deck.lines += deck.sources(c.levels, {clk: c.clock, **data}, f"r{k}")
            deck.lines.append(deck.tran(c.tc + AFTER_S))
            td = c.tc - ramp_s(POINT_NS)        # before the capturing edge's ramp
            for o in moved:
                deck.lines += [
                    f"meas tran d_{k}_{o} trig v({clk}) val={_num(deck.vdd / 2)} "
                    f"td={_num(td)} {cedge}=1 targ v({o}) val={_num(deck.vdd / 2)} "
                    f"td={_num(td)} {_edge(c.new[o])}=1",
                    f"let dr_{k}_{o} = d_{k}_{o}"]
            deck.lines += ["destroy all", "setplot const"]
            deck.echo(f"R{k}", [f"dr_{k}_{o}" for o in moved])
            deck.keys[f"R{k}"] = (f"ref:{inp}:{cap}", 0.0)
    for inp in reader.inputs:
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                new = 1 if edge == "rise" else 0
                cap = new if check == "setup" else 1 - new
                k_ref, c, moved = refs[(inp, cap)]
                base = {p: list(e) for p, e in c.data.items()}
                pre = base.get(inp, [])
                if check == "setup":
                    lo, hi = CAPTURE_SETUP
                    stop = c.tc + AFTER_S

                    def var(x, c=c, pre=pre, cap=cap):
                        return pre + [(f"({_num(c.tc)} - {x})", rd, cap)]
                else:
                    lo, hi = CAPTURE_HOLD
                    stop = c.tc + hi + AFTER_S

                    def var(x, c=c, pre=pre, cap=cap):
                        return pre + [(c.tc - LEAD_S, rd, cap),
                                      (f"({_num(c.tc)} + {x})", rd, 1 - cap)]

                def trial(k, x, c=c, var=var, base=base, moved=moved, stop=stop, k_ref=k_ref,
                          inp=inp):
                    lines = deck.sources(c.levels, {clk: c.clock, **base, inp: var(x)}, f"t{k}")
                    lines.append(deck.tran(stop))
                    conds = []
                    for o in moved:
                        lines += [f"let tk_{k}_{o} = {_num(c.tc)} + {PUSHOUT} * dr_{k_ref}_{o}",
                                  f"meas tran a_{k}_{o} find v({o}) at=$&tk_{k}_{o}"]
                        conds.append(_past_half(deck, f"a_{k}_{o}", c.new[o]))
                    for o in reader.outputs:
                        lines.append(f"meas tran b_{k}_{o} find v({o}) at={_num(stop - 1e-12)}")
                        conds.append(_settled(deck, f"b_{k}_{o}", c.new[o]))
                    return lines + [f"let ok_{k} = {' * '.join(conds)}"]
                deck.bisect(f"{check}:{inp}:{edge}", RES_S, lo, hi, trial)


# -- pulse widths ------------------------------------------------------------------------
def add_flop_widths(deck, ff):
    """min_pulse_width of both clock levels of a D flip-flop: one pulse captures each
    value (the larger width kept, in the comparison)."""
    clk = ff.clock
    act = 1 if ff.edge == "rise" else 0
    r = ramp_s(WIDTH_SLEW_NS)
    inp = ff.inputs[0]
    side, _ = ff.side_vector(inp)
    for level in ("high", "low"):
        measured = 1 if level == "high" else 0
        for cap in (0, 1):
            v_old, v_cap = dict(side, **{inp: 1 - cap}), dict(side, **{inp: cap})
            q_new = ff.next_q(v_cap)
            t_first = START_S + PHASE_S
            if measured == act:
                # idle, a first capture of the other value, idle; data to `cap`; then the
                # active pulse of width x
                ck = [(t_first, r, act), (t_first + PHASE_S, r, 1 - act)]
                tdat = t_first + PHASE_S + VECTOR_AFTER_S + r
                tp = tdat + PHASE_S
                var = lambda x, tp=tp: [(f"{_num(tp)}", r, act), (f"({_num(tp)} + {x})", r,
                                                                  1 - act)]
            else:
                # a first capture of the other value, the clock held active; data to `cap`;
                # then the idle pulse of width x and the capturing edge
                ck = [(t_first, r, act)]
                tdat = t_first + VECTOR_AFTER_S + r
                tp = tdat + PHASE_S
                var = lambda x, tp=tp: [(f"{_num(tp)}", r, 1 - act), (f"({_num(tp)} + {x})", r,
                                                                      act)]
            lo, hi = r, r + WIDTH_SPAN_S
            stop = tp + hi + r + SETTLE_S
            levels = {clk: 1 - act, **v_old}
            data = {p: ([(tdat, ramp_s(FIXED_SLEW_NS), v_cap[p])] if v_cap[p] != v_old[p]
                        else []) for p in ff.inputs}

            def trial(k, x, ck=ck, var=var, levels=levels, data=data, stop=stop, q_new=q_new):
                lines = deck.sources(levels, {clk: ck + var(x), **data}, f"t{k}")
                lines.append(deck.tran(stop))
                conds = []
                for o in ff.outputs:
                    want = q_new if ff.function(o) == "IQ" else 1 - q_new
                    lines.append(f"meas tran b_{k}_{o} find v({o}) at={_num(stop - 1e-12)}")
                    conds.append(_settled(deck, f"b_{k}_{o}", want))
                return lines + [f"let ok_{k} = {' * '.join(conds)}"]
            deck.bisect(f"width:{clk}:{level}:{cap}", RES_WIDE_S, lo, hi, trial, all_pass=True)


def _pulse_train(act, level, t0, n, r, x):
    """Clock edges of `n` pulses of the `level` ('high'/'low') at width x (an expression),
    each followed by PHASE_S at the other level, from the other level at t0: (edges,
    [expression of the time just before each pulse and after the last])."""
    pulse = 1 if level == "high" else 0
    edges, marks = [], []
    t = f"{_num(t0)}"
    for m in range(n):
        marks.append(f"({t} - {_num(r)})")
        edges += [(t, r, pulse), (f"({t} + {x})", r, 1 - pulse)]
        t = f"({t} + {x} + {_num(PHASE_S + r)})"
    marks.append(f"({t} - {_num(r)})")
    return edges, marks


def add_train_widths(deck, clock, edge, outputs, predict, warm):
    """min_pulse_width of both levels of a toggle or a state machine: `warm` (levels,
    clock edges, data edges, end time) brings it to a known or readable state with the
    clock idle; then WIDTH_PULSES pulses at width x. predict(samples) -> condition: the
    outputs at the times before and after each pulse follow the cell."""
    act = 1 if edge == "rise" else 0
    r = ramp_s(WIDTH_SLEW_NS)
    for level in ("high", "low"):
        levels, ck, data, t_end = warm(level)
        lo, hi = r, r + WIDTH_SPAN_S
        stop = t_end + WIDTH_PULSES * (hi + PHASE_S + r) + SETTLE_S

        def trial(k, x, level=level, levels=levels, ck=ck, data=data, t_end=t_end,
                  stop=stop):
            t0 = t_end + PHASE_S
            edges, marks = _pulse_train(act, level, t0, WIDTH_PULSES, r, x)
            lines = deck.sources(levels, {clock: ck + edges, **data}, f"t{k}")
            lines.append(deck.tran(stop))
            names = []
            for n, tm in enumerate(marks):
                lines.append(f"let tm_{k}_{n} = {tm}")
                for o in outputs:
                    lines.append(f"meas tran s_{k}_{n}_{o} find v({o}) at=$&tm_{k}_{n}")
                names.append({o: f"s_{k}_{n}_{o}" for o in outputs})
            return lines + [f"let ok_{k} = {predict(level, names)}"]
        deck.bisect(f"width:{clock}:{level}", RES_WIDE_S, lo, hi, trial, all_pass=True)


def add_toggle_widths(deck, ff):
    """The toggle: two warm-up cycles leave it in some state with the clock idle (or held
    at the active level for a low pulse); after each pulse its state output has flipped
    and every output has settled."""
    act = 1 if ff.edge == "rise" else 0
    v = deck.vdd
    q = ff.output

    def warm(level):
        ck, _, t, _ = _clock_cycles(act, [{}, {}], START_S, {})
        if (level == "high") != bool(act):        # the measured pulse is the idle level
            ck.append((t + PHASE_S, ramp_s(FIXED_SLEW_NS), act))
            t += PHASE_S
        return {ff.clock: 1 - act}, ck, {}, t

    def predict(level, samples):
        conds = []
        for n, s in enumerate(samples):
            for o in ff.outputs:
                conds.append(f"(abs({s[o]} - {_num(v / 2)}) gt {_num((0.5 - SETTLED) * v)})")
            if n:
                conds.append(f"(abs({s[q]} - {samples[n - 1][q]}) gt {_num(v / 2)})")
        return " * ".join(conds)
    add_train_widths(deck, ff.clock, ff.edge, ff.outputs, predict, warm)


def add_fsm_widths(deck, m):
    """A state machine: synchronised, then the vector whose outputs change most often;
    every output at every sample within SETTLED of the rail the state machine predicts."""
    act = 1 if m.edge == "rise" else 0
    found = m.synchronising_word()
    if found is None:
        raise ValueError(f"{m.cell.name}: no synchronising word: no known state to start from")
    word, s0 = found
    prefix = [word[0]] * WARMUP_CYCLES + word

    def changes(v):
        obs = [m.observe(s0)] + [m.observe(s) for s in m.run(s0, [v] * WIDTH_PULSES)]
        return sum(a != b for x, y in zip(obs, obs[1:]) for a, b in zip(x, y))
    vec = max(m.vectors(), key=changes)

    def warm(level):
        ck, data, t, lvl = _clock_cycles(act, prefix + [vec], START_S, prefix[0])
        ck = ck[:-2]                    # the last vector is applied, its cycle is measured
        t -= 2 * PHASE_S
        if (level == "high") != bool(act):
            ck.append((t + PHASE_S, ramp_s(FIXED_SLEW_NS), act))
            t += PHASE_S
        return {m.clock: 1 - act, **prefix[0]}, ck, data, t

    def predict(level, samples):
        if (level == "high") == bool(act):
            states = [s0] + m.run(s0, [vec] * WIDTH_PULSES)
        else:       # the warm-up's last edge captured `vec` once already
            states = m.run(s0, [vec] * (WIDTH_PULSES + 1))
        conds = []
        for s, smp in zip(states, samples):
            for o, want in zip(m.outputs, m.observe(s)):
                conds.append(_settled(deck, smp[o], want))
        return " * ".join(conds)
    add_train_widths(deck, m.clock, m.edge, m.outputs, predict, warm)


# -- domino gates ------------------------------------------------------------------------
def add_domino(deck, d):
    """Setup and hold of every data input to the closing edge, and both pulse widths."""
    clk, y = d.clock, d.output
    v = deck.vdd
    rf, rc, rd = ramp_s(FIXED_SLEW_NS), ramp_s(POINT_NS), ramp_s(POINT_NS)
    t_open = START_S + PHASE_S
    tc = t_open + DOMINO_EVAL_S
    ck = [(t_open, rf, d.clk_eval), (tc, rc, d.clk_pre)]
    fired = d.out_fired
    for inp, side in ((inp, side) for inp in d.inputs for side in d.side_vectors(inp)):
        # every side vector that sensitises the input, each bisected: the figure is the
        # largest (measure keeps it), the constraint every vector needs
        levels = {clk: d.clk_pre, inp: d.inactive, **side}
        for check in ("setup", "hold"):
            if check == "setup":
                lo, hi = DOMINO_SETUP
                stop = tc + DOMINO_AFTER_S
                var = lambda x: [(f"({_num(tc)} - {x})", rd, d.active)]
            else:
                lo, hi = DOMINO_HOLD
                stop = tc + hi + DOMINO_AFTER_S
                var = lambda x: [(f"({_num(tc)} + {x})", rd, d.active)]

            def trial(k, x, var=var, levels=levels, check=check, inp=inp, stop=stop):
                lines = deck.sources(levels, {clk: ck, inp: var(x)}, f"t{k}")
                lines.append(deck.tran(stop))
                ext = "max" if fired else "min"
                lines.append(f"meas tran e_{k} {ext} v({y}) from={_num(t_open)} "
                             f"to={_num(stop - 1e-12)}")
                if check == "setup":      # the evaluate edge completes
                    cond = _settled(deck, f"e_{k}", fired)
                else:                     # no glitch away from the precharge level
                    cond = _settled(deck, f"e_{k}", 1 - fired)
                return lines + [f"let ok_{k} = {cond}"]
            deck.bisect(f"{check}:{inp}:{'rise' if d.active else 'fall'}", RES_WIDE_S, lo, hi,
                        trial)
    # pulse widths: one run per firing vector, a long evaluate phase at the width slew; the
    # figure is the largest over the vectors (measure keeps it)
    r = ramp_s(DOMINO_WIDTH_SLEW_NS)
    t_close = t_open + 2 * PHASE_S
    half = _num(v / 2)
    td = f"td={_num(t_open - 0.5e-9)}"
    ev, ce = _edge(d.clk_eval), _edge(d.clk_pre)
    y_done = (1 - SETTLED) * v if fired else SETTLED * v
    y_back = SETTLED * v if fired else (1 - SETTLED) * v
    n_back = (1 - SETTLED) * v if d.node_pre else SETTLED * v
    for vec in d.fire_vectors():
        k = deck.uid()
        deck.lines += deck.sources({clk: d.clk_pre, **vec},
                                   {clk: [(t_open, r, d.clk_eval), (t_close, r, d.clk_pre)]})
        deck.lines.append(deck.tran(t_close + SETTLE_S))
        deck.lines += [
            f"meas tran we_{k} trig v({clk}) val={half} {td} {ev}=1 targ v({y}) "
            f"val={_num(y_done)} {td} {_edge(fired)}=1",
            f"meas tran wy_{k} trig v({clk}) val={half} {td} {ce}=1 targ v({y}) "
            f"val={_num(y_back)} {td} {_edge(1 - fired)}=1",
            f"meas tran wn_{k} trig v({clk}) val={half} {td} {ce}=1 targ v({d.node}) "
            f"val={_num(n_back)} {td} {_edge(d.node_pre)}=1"]
        deck.echo(f"W{k}", [f"we_{k}", f"wy_{k}", f"wn_{k}"])
        deck.keys[f"W{k}"] = ("widths", 0.0)


# -- one cell ----------------------------------------------------------------------------
def measure(cell, corner, build_dir, work=None):
    """The bench's figure of every sequential entry of `cell` at `corner` (one ngspice
    process): {entry key: (seconds, resolution s)}."""
    kind = kind_of(cell)
    deck = Deck(cell, corner)
    if kind == "flop":
        ff = Flop(cell)
        add_capture_checks(deck, ff, lambda inp, cap, lead: _flop_capture(ff, inp, cap, lead))
        add_flop_widths(deck, ff)
    elif kind == "toggle":
        add_toggle_widths(deck, Flop(cell))
    elif kind == "fsm":
        m = StateMachine(cell)
        add_capture_checks(deck, m, lambda inp, cap, lead: _fsm_capture(m, inp, cap, lead))
        add_fsm_widths(deck, m)
    elif kind == "domino":
        add_domino(deck, Domino(cell))
    else:
        raise ValueError(f"{cell.name}: no sequential entries to measure")
    got = deck.run(build_dir, work)
    out = {}
    for tag, vals in got.items():
        key, res = deck.keys[tag]
        if tag[0] == "R":
            if min(vals) <= 0:
                raise RuntimeError(f"{cell.name} {corner.name} {key}: the reference capture "
                                   "did not happen")
            continue
        if tag[0] == "W":
            we, wy, wn = vals
            d = Domino(cell)
            pre = later(wy, wn)
            hi, lo = (we, pre) if d.clk_eval else (pre, we)
            for lvl, w in (("high", hi), ("low", lo)):
                key = f"width:{d.clock}:{lvl}"
                out[key] = larger([out[key], (w, 0.0)]) if key in out else (w, 0.0)
            continue
        lo, hi, passed, failed = vals
        res = hi - lo
        if passed < 1 or failed < 1:
            raise RuntimeError(f"{cell.name} {corner.name} {key}: no trial "
                               f"{'passed' if passed < 1 else 'failed'}: the boundary is "
                               "not inside the bracket")
        # a key bisected under several vectors (a domino input's side vectors): the largest
        out[key] = larger([out[key], (hi, res)]) if key in out else (hi, res)
    # a flip-flop's width: the larger of the two captured values
    for lvl in ("high", "low"):
        pair = [out.pop(k) for k in list(out) if k.startswith("width:") and
                k.split(":")[2] == lvl and len(k.split(":")) == 4]
        if pair:
            out[f"width:{Flop(cell).clock}:{lvl}"] = larger(pair)
    return out


def larger(figures):
    """The larger of (seconds, resolution) figures: the width both captures need."""
    return max(figures, key=lambda f: f[0])


def later(*times):
    """The last of several events' times: when they have all happened."""
    return max(times)


def _measure_one(args):
    cell, corner_key, build_dir = args
    return (cell.name, corner_key), measure(cell, C.CORNERS[corner_key], build_dir)


def measure_all(cells, corners, build_dir, jobs=1):
    """{(cell name, corner): measure(...)} of every cell with sequential entries, `jobs`
    ngspice processes at a time (one per cell and corner)."""
    # the longest runs first (state machines, flip-flops, then domino gates by inputs), so
    # that the pool's last runs are short ones
    order = {"fsm": 0, "flop": 1, "toggle": 2, "domino": 3}
    kinds = {c.name: kind_of(c) for c in cells}
    todo = sorted([(c, k, Path(build_dir)) for k in corners for c in cells if kinds[c.name]],
                  key=lambda a: (order[kinds[a[0].name]], -len(a[0].pins)))
    if jobs <= 1:
        return dict(map(_measure_one, todo))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(_measure_one, todo, chunksize=1))


# -- the comparison with a Liberty -------------------------------------------------------
def tolerance_below(bench_s, res_s):
    """How far a table may lie below the bench's figure (optimistic)."""
    return TOL_ABS_S + 2 * res_s + TOL_REL * abs(bench_s)


def tolerance_above(bench_s, res_s):
    """How far a table may lie above the bench's figure (pessimistic)."""
    return tolerance_below(bench_s, res_s) + TABLE_BRACKET_S


def factor_two_floor(res_s):
    """The least |bench| above which a table that is optimistic by a factor of 2 (a
    positive value halved, a negative one doubled) fails."""
    return (TOL_ABS_S + 2 * res_s) / (0.5 - TOL_REL)


def liberty_value(lib, cell_name, entry):
    """The parsed Liberty's value (s) of `entry` for `cell_name`: a constraint table
    interpolated at (POINT_NS, POINT_NS), a pulse width as written. A missing group is an
    error naming the cell and the entry."""
    g = lib.get_group("cell", cell_name)
    if g is None:
        raise ValueError(f"{cell_name}: not in the Liberty")
    pin = g.get_group("pin", entry.pin)
    if pin is None:
        raise ValueError(f"{cell_name}: no pin {entry.pin} in the Liberty")
    if entry.kind == "width":
        if entry.table not in pin:
            raise ValueError(f"{cell_name} pin {entry.pin}: no {entry.table}")
        return float(pin[entry.table]) * 1e-9
    for t in pin.get_groups("timing"):
        if str(t["related_pin"]).strip('"') == entry.related and \
                str(t["timing_type"]).strip('"') == entry.timing_type and \
                t.get_groups(entry.table):
            i1, i2, vals = table_arrays(lib, t.get_group(entry.table))
            return bilinear(i1, i2, vals, POINT_NS, POINT_NS) * 1e-9
    raise ValueError(f"{cell_name} pin {entry.pin}: no {entry.timing_type} {entry.table} "
                     f"to {entry.related}")


@dataclass(frozen=True)
class Row:
    """One entry of one cell at one corner: the bench's figure (s) and its resolution, the
    table's value there; ok when the table lies within tolerance_below under the figure and
    tolerance_above over it."""
    cell: str
    corner: str
    entry: Entry
    bench_s: float
    res_s: float
    table_s: float

    @property
    def below(self):
        return tolerance_below(self.bench_s, self.res_s)

    @property
    def above(self):
        return tolerance_above(self.bench_s, self.res_s)

    @property
    def ok(self):
        return -self.below <= self.table_s - self.bench_s <= self.above


def compare(lib, cell, corner_key, measured):
    """Rows of every sequential entry of `cell` in a parsed Liberty against the bench's
    figures (`measured`: measure(...) of that cell and corner)."""
    rows = []
    for e in entries(cell):
        bench, res = measured[e.key]
        rows.append(Row(cell.name, corner_key, e, bench, res,
                        liberty_value(lib, cell.name, e)))
    return rows
