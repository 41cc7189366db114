"""Characterisation of the edge-triggered TSPC flip-flops (shtick.views.tspc.Flop).

Everything on the Magic-extracted netlist (parasitic C), per corner, with the data inputs at
a vector that makes the first data input decide the next state (tspc_dffr: RN = 1 for D,
D = 1 for RN):

  clock arcs   CLK -> Q at the active edge, both output edges, over clock slew x load
               (7 x 7): a first edge (fixed slew) stores the old value, the data changes
               while the clock is at its idle level, then the measured edge; delay,
               transition and the supply energy of the edge (internal power: minus C V^2
               on a rising Q), as the other benches;
  clock power  the clock's own energy per edge with the stored value unchanged (data held
               at the stored value), per clock slew, for a stored 0 and a stored 1 (Liberty
               `when` on the next-state function); the clock pin's capacitance is the charge
               of its edges at the reference slew;
  data pins    charge and supply energy of each data edge with the clock at its idle level
               (the first stage follows the data then), per slew;
  constraints  setup and hold of every data input to the active clock edge, for the data
               rising and falling, over data slew x clock slew (2 x 2, the dynamic cells'
               points), by bisection inside ngspice. A trial passes when Q has crossed 50 %
               towards the value it must capture by (clock 50 % + 1.1 x the nominal CLK -> Q
               delay of that clock slew at the reference load) and is within 10 % of that
               rail at the end of the run: a CLK -> Q pushout of more than 10 %, or a wrong
               capture, fails. Setup = the least (clock 50 % - data 50 %) that passes with
               the data arriving before the edge; hold = the least (data 50 % - clock 50 %)
               for which data leaving after the edge still lets the old value be captured.
               Both are reported at the passing end of the final bracket (a simulated,
               passing value), from brackets whose ends are certain (data a whole CLK -> Q
               after the edge for setup fails; data changed 2 ns before the edge fails
               hold); both ends must have been seen to pass and fail;
  pulse widths min_pulse_width_high / _low: the least clock high (low) time for which a
               capture still completes (Q within 10 % of the new value at the end), by
               bisection at the reference clock slew and load, for both values, the larger
               kept. A bisection whose every trial passed reports its smallest trial (the
               ramps of a narrower pulse would overlap);
  leakage      per (data, clock) state: the cell's dissipation with its clock stopped at
               that level after RUN_EDGES active edges with the data at the state's vector
               (shtick.characterise.stopped), Q checked against the stored value.

Criteria and points are the module constants below; docs/dynamic-views.md states them.
"""
import itertools
import math
import time

from shtick.characterise import specs
from shtick.characterise import corners as C
from shtick.characterise.characterise import edge_values, sig
from shtick.characterise.dynamic import (CONSTRAINT_CLOCK_I, CONSTRAINT_DATA_I,
                                         FIXED_CLOCK_SLEW_NS, R_SETTLE, RAMP_SEGMENTS,
                                         REF_LOAD_I, REF_SLEW_I, T0, DynBench, _tmax,
                                         parse_results, ramp_s)
from shtick.characterise.stopped import RUN_EDGES, StoppedClock
from shtick.views.tspc import Flop

PUSHOUT = 1.1            # CLK -> Q may grow by 10 % before a constraint fails
SETTLED = 0.1            # Q within 10 % of its rail at the end of a trial
BISECT_RES_S = 2e-12
BISECT_MAX_DIV = 128
SETUP_GOOD_S = 2.0e-9    # data this long before the clock edge (beyond the ramps) passes
IDLE_S = 1.2e-9          # a clock phase that is not measured (fixed slew), s
AFTER_S = 1.0e-9
# A measured edge's window (its trigger, its output's crossings, its supply energy) opens
# this long before that edge's ramp starts: it holds the measured edge alone, never an
# earlier clock or data edge, whatever the ramp (a window opened a whole ramp before the
# edge's 50 % reached back over the stored value's clock edges at slow slews).
WINDOW_LEAD_S = 0.05e-9
# The step cap of a CLK -> Q run: the supply's energy over a flip-flop's edge is a few per
# cent of C V^2 at the heavy loads, and the delay benches' cap (shtick.characterise.dynamic
# ._tmax, 100 ps there) loses a quarter of it: on tspc_dff at tt into 0.3 pF, a falling Q at
# the sharpest clock edge, 0.064 pJ with 100 ps, 0.0846 with 30 ps, 0.0854 with 10 ps, 0.0851
# with 3 ps; the delays moved by under 0.1 %.
ARC_TMAX_S = 2e-11

HEADS = {"K": 3, "P": 3, "Q": 3, "L": 2, "S": 5, "H": 5, "W": 3}


def _allowed(nominal_s, ramp):
    """Time after the clock's 50 % by which Q must have crossed 50 %: the nominal CLK -> Q
    plus PUSHOUT - 1 of it counted from the start of the clock ramp (the 50 % delay itself
    can be negative for a slow clock edge)."""
    return nominal_s + (PUSHOUT - 1) * (nominal_s + ramp / 2)


def _other(e):
    return "fall" if e == "rise" else "rise"


def bisect_steps(width):
    """Bisection steps over a bracket `width` s wide: down to BISECT_RES_S or
    1/BISECT_MAX_DIV of it (the flip-flop, toggle and state-machine benches alike)."""
    return max(1, math.ceil(math.log2(width / max(BISECT_RES_S, width / BISECT_MAX_DIV))))


class FlopBench(StoppedClock, DynBench):
    """One deck of a flip-flop (DynBench's PWL sources and `alter`, its own load on Q; the
    leakage states with the clock stopped, shtick.characterise.stopped)."""

    def __init__(self, cell, corner, build_dir=None, stopped=False):
        super().__init__(cell, corner, build_dir)
        self.ff = self.reading = Flop(cell)
        self.stopped = stopped

    def header(self, netlist_name):
        out = super().header(netlist_name)
        q = self.ff.output
        out.insert(4, ".param ns_q=0")
        out += [f"CL_{q} {q} 0 1e-15", f".nodeset v({q})={{ns_q}}"]
        return out

    def apply(self, levels, edges=None, cl=None):
        super().apply(levels, edges)
        if cl is not None:
            self.lines.append(f"alter CL_{self.ff.output} = {cl:.6g}")

    # -- helpers -----------------------------------------------------------------------
    def _act(self):
        return 1 if self.ff.edge == "rise" else 0

    def vec_for(self, inp, value):
        """Data vector with `inp` at `value`, the others at its sensitising levels, and the
        value it stores."""
        side, pos = self.ff.side_vector(inp)
        vec = dict(side, **{inp: value})
        return vec, self.ff.next_q(vec)

    def _meas_at(self, name, trig, tedge, t_after, targ, oedge, frac):
        v = self.vdd
        return (f"meas tran {name} trig v({trig}) val={v / 2:.6g} td={t_after:.6g} "
                f"{tedge}=1 targ v({targ}) val={v * frac:.6g} td={t_after:.6g} {oedge}=1")

    def _slew_at(self, name, out, oedge, t_after):
        lo, hi = self.vdd * C.SLEW_LO_PCT / 100, self.vdd * C.SLEW_HI_PCT / 100
        s0, s1 = (lo, hi) if oedge == "rise" else (hi, lo)
        return (f"meas tran {name} trig v({out}) val={s0:.6g} td={t_after:.6g} {oedge}=1 "
                f"targ v({out}) val={s1:.6g} td={t_after:.6g} {oedge}=1")

    # -- CLK -> Q --------------------------------------------------------------------------
    def add_clock_arc(self, i, j, at=None):
        """Store 0 (fixed edge), then Q rises at edge 1 and falls at edge 2 (swept)."""
        ff, clk, q = self.ff, self.ff.clock, self.ff.output
        act = self._act()
        slew, load = at or (C.INDEX_SLEW_NS[i], C.INDEX_LOAD_PF[j])
        ramp, cl = ramp_s(slew), load * 1e-12
        rf = ramp_s(FIXED_CLOCK_SLEW_NS)
        v0, _ = self.vec_for(ff.inputs[0], 0)
        v1, _ = self.vec_for(ff.inputs[0], 1)
        if ff.next_q(v0) == 1:
            v0, v1 = v1, v0
        half = ramp + 2e-9 + R_SETTLE * cl
        ta = T0 + rf / 2
        tfa = ta + rf + IDLE_S + R_SETTLE * cl      # Q settled into its load at the old value
        t1 = tfa + rf / 2 + IDLE_S + ramp / 2
        t1f = t1 + half
        t2 = t1f + half + ramp / 2 + rf + 0.5e-9
        t2f = t2 + half
        stop = t2f
        ck = [(ta, rf, act), (tfa, rf, 1 - act), (t1, ramp, act), (t1f, ramp, 1 - act),
              (t2, ramp, act), (t2f - 1e-12 - ramp / 2, ramp, 1 - act)]
        edges = {clk: ck[:5]}
        for p in ff.inputs:
            e = []
            if v0[p] != v1[p]:
                e = [(tfa + rf / 2 + 0.15e-9, rf, v1[p]), (t1f + ramp / 2 + 0.15e-9, rf, v0[p])]
            edges[p] = e
        self.apply({clk: 1 - act, **v0}, edges, cl)
        k = len(self.lines)
        tm = min(_tmax(ramp, load=cl), ARC_TMAX_S)
        ing = "rise" if act else "fall"
        m = [f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}"]
        names = []
        # each window from just before its edge's ramp to the start of the next clock edge
        windows = (("rise", t1 - ramp / 2 - WINDOW_LEAD_S, t1f - ramp / 2),
                   ("fall", t2 - ramp / 2 - WINDOW_LEAD_S, stop))
        # every clock and data edge (t50, ramp): each window opens after the last one
        # before its edge has ended
        events = [(t, r) for p in edges for t, r, _ in edges[p]]
        for (_o, a, _b), t_edge in zip(windows, (t1, t2)):
            late = max(t + r / 2 for t, r in events if t < t_edge)
            if late >= a:
                raise ValueError(f"{self.cell.name}: the CLK -> Q window at {a:.4g} s opens "
                                 f"before an earlier edge ends ({late:.4g} s)")
        for n, (oedge, a, b) in enumerate(windows, 1):
            m += [self._meas_at(f"d{n}_{k}", clk, ing, a, q, oedge, 0.5),
                  self._slew_at(f"s{n}_{k}", q, oedge, a),
                  f"meas tran e{n}_{k} integ i(VVDD) from={a:.6g} to={b:.6g}",
                  f"let q{n}_{k} = 0",
                  f"meas tran v{n}_{k} find v({q}) at={b - 1e-12:.6g}"]
            names += [f"{x}{n}_{k}" for x in "dseqv"]
        self.lines += m
        self._echo(f"K {i} {j}", names)

    # -- clock and data pin power ---------------------------------------------------------
    def add_clock_power(self, i, stored, slew_ns=None):
        """Clock edge pair at slew i (or `slew_ns`) with the stored value `stored` kept
        (data held)."""
        ff = self.ff
        vec, _ = self.vec_for(ff.inputs[0], 0)
        if ff.next_q(vec) != stored:
            vec, _ = self.vec_for(ff.inputs[0], 1)
        self._edge_pair(ff.clock, self._act(), ramp_s(slew_ns or C.INDEX_SLEW_NS[i]), 1.0e-9,
                        vec, stored, f"P {i} {stored}")

    def add_data_power(self, inp, i):
        """`inp` rises then falls with the clock at its idle level (Q must hold)."""
        vec, _ = self.vec_for(inp, 0)
        self._edge_pair(inp, 1, ramp_s(C.INDEX_SLEW_NS[i]), 0.3e-9, vec,
                        self.ff.next_q(vec), f"Q {inp} {i}")

    def _edge_pair(self, src, first, ramp, gap, vec, stored, tag):
        """After one fixed clock cycle (Q = `stored`, data at `vec`), `src` goes to `first`
        `gap` s later and back a half period after (ramp `ramp`); echoes per half the
        supply energy, the charge into `src` and Q's level at its end."""
        ff, clk = self.ff, self.ff.clock
        act = self._act()
        rf = ramp_s(FIXED_CLOCK_SLEW_NS)
        cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
        half = ramp + 2e-9
        ta = T0 + rf / 2
        tfa = ta + rf + IDLE_S
        t1 = tfa + rf / 2 + gap + ramp / 2
        t2 = t1 + half
        stop = t2 + half
        self._set(ns_q=self.vdd * stored)
        edges = {clk: [(ta, rf, act), (tfa, rf, 1 - act)]}
        edges[src] = edges.get(src, []) + [(t1, ramp, first), (t2, ramp, 1 - first)]
        self.apply({clk: 1 - act, **vec}, edges, cl)
        k = len(self.lines)
        tm = _tmax(ramp, load=cl)
        a = t1 - ramp / 2 - WINDOW_LEAD_S
        self.lines += [f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}"]
        names = []
        for n, (x, y) in enumerate(((a, t2 - ramp / 2 - WINDOW_LEAD_S),
                                    (t2 - ramp / 2 - WINDOW_LEAD_S, stop)), 1):
            self.lines += [f"meas tran e{n}_{k} integ i(VVDD) from={x:.6g} to={y:.6g}",
                           f"meas tran q{n}_{k} integ i(V_{src}) from={x:.6g} to={y:.6g}",
                           f"meas tran v{n}_{k} find v({ff.output}) at={y - 1e-12:.6g}"]
            names += [f"e{n}_{k}", f"q{n}_{k}", f"v{n}_{k}"]
        self._echo(tag, names)

    def add_leakage_states(self):
        """Per (data, clock) state: the clock stopped at its level after RUN_EDGES active
        edges with the data at the state's vector (shtick.characterise.stopped), tag
        'L <levels of pins_in>'."""
        ff, clk = self.ff, self.ff.clock
        ins = self.pins_in
        for bits in itertools.product((0, 1), repeat=len(ins)):
            vec = dict(zip(ins, bits))
            data = {p: vec[p] for p in ff.inputs}
            self.add_stopped("L " + "".join(map(str, bits)), [data] * RUN_EDGES, data,
                             vec[clk])

    def state_outputs(self, q):
        """{output: 0/1} with the stored value `q`."""
        return {o: q if self.ff.function(o) == "IQ" else 1 - q for o in self.ff.outputs}

    # -- bisections ----------------------------------------------------------------------
    def _bisect(self, tag, fixed, var_pin, var_edges, lo0, hi0, make_times, stop,
                q_want, t_check, ramp_tmax, allow_all_pass=False):
        """Bisection of x in [lo0 (fails), hi0 (passes)]. `fixed` {pin: (level, edges)}
        for every source but var_pin; var_pin's edges are [(t50 expression of x, ramp,
        new)]; a trial passes when Q is past 50 % towards q_want at t_check (an expression
        of x) and within SETTLED of its rail at `stop`."""
        k = len(self.lines)
        v = self.vdd
        for p, (lvl, e) in fixed.items():
            pts = self._pwl(lvl, e)
            self.lines.append(f"alter @V_{p}[pwl] = [ "
                              + " ".join(f"{t:.6g} {y:.6g}" for t, y in pts) + " ]")
        lvl0, _ = var_edges
        corners, pts = self._x_ramps(k, lvl0, make_times)
        source = f"alter @V_{var_pin}[pwl] = [ 0 {v * lvl0:.6g} {pts} ]"
        if q_want:
            c1, c2 = f"ma_{k} gt {v / 2:.6g}", f"mb_{k} gt {(1 - SETTLED) * v:.6g}"
        else:
            c1, c2 = f"ma_{k} lt {v / 2:.6g}", f"mb_{k} lt {SETTLED * v:.6g}"
        tm = ramp_tmax
        self._bisect_loop(k, lo0, hi0, corners, source, lambda x: [
            f"let tc_{k} = {t_check.replace('X', x)}",
            f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}",
            f"meas tran ma_{k} find v({self.ff.output}) at=$&tc_{k}",
            f"meas tran mb_{k} find v({self.ff.output}) at={stop - 1e-12:.6g}"],
            f"({c1}) * ({c2})", tag)

    def _x_ramps(self, k, level, edges):
        """The PWL corners of `edges` [(t50 expression of X, ramp s, new 0/1)] from
        `level`, as ngspice vectors tv<n>_<m>_k set inside the loop: ([(vector,
        expression)], "$&vector volts ..." for the source)."""
        corners, vals = [], []
        for n, (texpr, r, new) in enumerate(edges):
            for m in range(RAMP_SEGMENTS + 1):
                corners.append((f"tv{n}_{m}_{k}",
                                f"({texpr}) - {r / 2:.6g} + {r * m / RAMP_SEGMENTS:.6g}"))
                vals.append(self.vdd * (level + (new - level) * m / RAMP_SEGMENTS))
            level = new
        return corners, " ".join(f"$&{nm} {y:.6g}" for (nm, _), y in zip(corners, vals))

    def _bisect_loop(self, k, lo0, hi0, corners, source, trial, ok, tag):
        """The bisection inside ngspice: x_k halves [lo0 (fails), hi0 (passes)]; each step
        sets the `corners` vectors, alters the `source`, runs `trial(x_k)` (lines) and
        keeps the half that `ok` (an expression, > 0.5 passes) says; echoes `tag`, the
        final bracket and the counts of passing and failing trials."""
        lo, hi, x = f"lo_{k}", f"hi_{k}", f"x_{k}"
        self.lines += ["setplot const", f"let {lo} = {lo0:.6g}", f"let {hi} = {hi0:.6g}",
                       f"let okg_{k} = 0", f"let okf_{k} = 0",
                       f"repeat {bisect_steps(hi0 - lo0)}",
                       f"let {x} = ({lo} + {hi}) / 2",
                       *[f"let {nm} = {expr.replace('X', x)}" for nm, expr in corners],
                       source, *trial(x),
                       f"let ok_{k} = {ok}",
                       f"if ok_{k} > 0.5", f"let {hi} = {x}", f"let okg_{k} = okg_{k} + 1",
                       "else", f"let {lo} = {x}", f"let okf_{k} = okf_{k} + 1", "end",
                       "destroy all", "setplot const", "end",
                       f'echo "{tag} $&{lo} $&{hi} $&okg_{k} $&okf_{k}" >> results.txt']

    def add_constraint(self, check, inp, data_edge, i, j, nominal_s):
        """Setup ('S') / hold ('H') of `inp` for a data edge `data_edge` at data slew i,
        clock slew j; nominal_s = CLK -> Q at clock slew j, reference load, for the output
        edge this capture makes."""
        ff, clk = self.ff, self.ff.clock
        act = self._act()
        rd, rc = ramp_s(C.INDEX_SLEW_NS[i]), ramp_s(C.INDEX_SLEW_NS[j])
        rf = ramp_s(FIXED_CLOCK_SLEW_NS)
        cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
        new = 1 if data_edge == "rise" else 0
        if check == "S":          # the data moves to `new` before the edge: capture new
            before, captured = 1 - new, new
        else:                     # the data leaves `captured` after the edge
            before, captured = 1 - new, 1 - new
        vb, qb = self.vec_for(inp, before)
        vc, qc = self.vec_for(inp, captured)
        q_old = 1 - qc            # the first edge stores the other value
        v_old = next(v for v in (self.vec_for(inp, 0)[0], self.vec_for(inp, 1)[0])
                     if ff.next_q(v) == q_old)
        ta = T0 + rf / 2
        tfa = ta + rf + IDLE_S
        margin = rc / 2 + rd / 2
        if check == "S":
            lo0, hi0 = -(margin + abs(nominal_s)), margin + SETUP_GOOD_S
            tc = tfa + rf / 2 + 0.2e-9 + rd / 2 + hi0
            # x = tc - data 50 %
            times = [(f"{tc:.6g} - X", rd, new)]
            init = v_old[inp]
            if init != before:
                raise ValueError("setup vector")
        else:
            lo0, hi0 = -(margin + SETUP_GOOD_S), margin + abs(nominal_s)
            t_first = tfa + rf / 2 + 0.2e-9 + rd / 2
            tc = t_first + rd / 2 + 0.2e-9 + rd / 2 - lo0
            # first data edge (fixed) to `captured`, then x = data 50 % - tc leaves it
            times = [(f"{t_first:.6g}", rd, captured), (f"{tc:.6g} + X", rd, new)]
            init = v_old[inp]
        stop = tc + rc / 2 + max(hi0, 0) + rd + _allowed(nominal_s, rc) + AFTER_S
        fixed = {clk: (1 - act, [(ta, rf, act), (tfa, rf, 1 - act), (tc, rc, act)])}
        for p in ff.inputs:
            if p != inp:
                fixed[p] = (vc[p], [])
        self._set(ns_q=0.0)
        if cl is not None:
            self.lines.append(f"alter CL_{ff.output} = {cl:.6g}")
        self._bisect(f"{check} {inp} {data_edge} {i} {j}", fixed, inp, (init, None),
                     lo0, hi0, times, stop, qc, f"{tc + _allowed(nominal_s, rc):.6g}",
                     _tmax(rd, rc, rf, load=cl))

    def add_pulse_width(self, level, stored, nominal_s):
        """min_pulse_width of the clock's active level ('high' for a rising-edge flop) or
        idle level: capture `stored` (Q starts at the other value)."""
        ff, clk = self.ff, self.ff.clock
        act = self._act()
        r = rf = ramp_s(FIXED_CLOCK_SLEW_NS)
        cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
        v_new = next(v for v in (self.vec_for(ff.inputs[0], 0)[0],
                                 self.vec_for(ff.inputs[0], 1)[0]) if ff.next_q(v) == stored)
        v_old = next(v for v in (self.vec_for(ff.inputs[0], 0)[0],
                                 self.vec_for(ff.inputs[0], 1)[0]) if ff.next_q(v) != stored)
        ta = T0 + rf / 2
        active_level = (level == "high") == bool(act)   # the measured phase is the active one
        lo0, hi0 = r, r + 3e-9 + 2 * abs(nominal_s)
        if active_level:
            # idle long with the new data, then an active pulse of width x
            tfa = ta + rf + IDLE_S
            tc = tfa + rf / 2 + IDLE_S + r / 2
            times = [(f"{ta:.6g}", rf, act), (f"{tfa:.6g}", rf, 1 - act),
                     (f"{tc:.6g}", r, act), (f"{tc:.6g} + X", r, 1 - act)]
            t_check = f"{tc:.6g} + X + {r / 2 + 0.5e-9 + _allowed(nominal_s, r):.6g}"
            stop = tc + hi0 + r + 1.0e-9 + _allowed(nominal_s, r) + AFTER_S
            data_edges = [(tfa + rf / 2 + 0.15e-9, rf, None)]
        else:
            # the old value stored and the clock held active, data changed, then the
            # idle phase of width x and the capturing edge
            tfa = ta + rf + IDLE_S
            tc = tfa
            times = [(f"{ta:.6g}", rf, act), (f"{tc:.6g}", r, 1 - act),
                     (f"{tc:.6g} + X", r, act)]
            t_check = f"{tc:.6g} + X + {_allowed(nominal_s, r) + r / 2:.6g}"
            stop = tc + hi0 + r + _allowed(nominal_s, r) + AFTER_S
            data_edges = [(ta + rf / 2 + 0.5e-9, rf, None)]
        fixed = {}
        for p in ff.inputs:
            e = [(t, rr, v_new[p]) for t, rr, _ in data_edges] if v_new[p] != v_old[p] else []
            fixed[p] = (v_old[p], e)
        self._set(ns_q=self.vdd * (1 - stored))
        self.lines.append(f"alter CL_{ff.output} = {cl:.6g}")
        self._bisect(f"W {level} {stored}", fixed, clk, (1 - act, None), lo0, hi0,
                     times, stop, stored, t_check,
                     _tmax(r, rf, load=cl))

    def parse(self, text):
        return parse_results(text, self.cell.name, HEADS)


def _grid():
    return len(C.INDEX_SLEW_NS), len(C.INDEX_LOAD_PF)


def characterise_flop(cell, corner, build_dir):
    ff = Flop(cell)
    if ff.uses_state():
        if ff.inputs:
            raise NotImplementedError(f"{cell.name}: a flip-flop whose next state depends on "
                                      "both data inputs and the stored value has no bench")
        from shtick.characterise.toggle import characterise_toggle
        return characterise_toggle(cell, corner, build_dir)
    t0 = time.monotonic()
    b = FlopBench(cell, corner, build_dir)
    vdd = corner.vdd
    ns, nl = _grid()
    res = {"cell": cell.name, "corner": corner.name, "library": corner.library,
           "vdd": vdd, "temp": corner.temp, "kind": "flop",
           "index_slew_ns": list(C.INDEX_SLEW_NS), "index_load_pf": list(C.INDEX_LOAD_PF),
           "clock": ff.clock, "edge": ff.edge, "output": ff.output,
           "next_state": ff.next_state(), "arcs": [], "pins": {}, "leakage": {},
           "constraints": []}
    for i in range(ns):
        for j in range(nl):
            b.add_clock_arc(i, j)
    for i in range(ns):
        for stored in (0, 1):
            b.add_clock_power(i, stored)
    for p in ff.inputs:
        for i in range(ns):
            b.add_data_power(p, i)
    rows = b.run()
    bl = FlopBench(cell, corner, build_dir, stopped=True)
    bl.add_leakage_states()
    rows += bl.run()
    tab = {k: [[None] * nl for _ in range(ns)] for k in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
            "rise_power", "fall_power")}
    cpow = {s: {"rise_power": [None] * ns, "fall_power": [None] * ns} for s in (0, 1)}
    dpow = {p: {"rise_power": [None] * ns, "fall_power": [None] * ns} for p in ff.inputs}
    act_edge = ff.edge
    for tag, vals in rows:
        if tag[0] == "K":
            i, j = int(tag[1]), int(tag[2])
            try:
                ev = edge_values(vdd, "rise", C.INDEX_LOAD_PF[j], vals)
            except RuntimeError as e:
                raise RuntimeError(f"{cell.name} {corner.name} CLK->Q ({i},{j}): {e}") from None
            for key in tab:
                tab[key][i][j] = sig(ev[key])
        elif tag[0] in "PQ":
            i = int(tag[2])
            e1, q1, v1, e2, q2, v2 = vals
            if tag[0] == "P":
                stored = int(tag[2])
                i = int(tag[1])
                for lvl in (v1, v2):
                    if abs(lvl - vdd * stored) > SETTLED * vdd:
                        raise RuntimeError(f"{cell.name} {corner.name}: Q moved without a "
                                           f"capture ({lvl:.3g} V)")
                by = {act_edge: -e1 * vdd, _other(act_edge): -e2 * vdd}
                cpow[stored]["rise_power"][i] = sig(by["rise"] * 1e12)
                cpow[stored]["fall_power"][i] = sig(by["fall"] * 1e12)
                if i == REF_SLEW_I and stored == 0:
                    qr, qf = (q1, q2) if act_edge == "rise" else (q2, q1)
                    rc, fc = abs(qr) / vdd * 1e12, abs(qf) / vdd * 1e12
                    res["pins"][ff.clock] = {"capacitance": sig((rc + fc) / 2),
                                             "fall_capacitance": sig(fc),
                                             "rise_capacitance": sig(rc)}
            else:
                p = tag[1]
                for lvl in (v1, v2):
                    if min(abs(lvl), abs(lvl - vdd)) > SETTLED * vdd:
                        raise RuntimeError(f"{cell.name} {corner.name}: Q not held while "
                                           f"{p} moved ({lvl:.3g} V)")
                dpow[p]["rise_power"][i] = sig(-e1 * vdd * 1e12)
                dpow[p]["fall_power"][i] = sig(-e2 * vdd * 1e12)
                if i == REF_SLEW_I:
                    rc, fc = abs(q1) / vdd * 1e12, abs(q2) / vdd * 1e12
                    res["pins"][p] = {"capacitance": sig((rc + fc) / 2),
                                      "fall_capacitance": sig(fc), "rise_capacitance": sig(rc)}
        elif tag[0] == "L":
            vec = dict(zip(bl.pins_in, map(int, tag[1])))
            want = bl.state_outputs(ff.next_q({p: vec[p] for p in ff.inputs}))
            w, _s, _ = bl.stopped_levels(vals, f"leakage state {tag[1]}", want)
            res["leakage"][tag[1]] = sig(specs.leakage_pw(w, f"{cell.name} {tag}"))
    res["arcs"].append({"input": ff.clock, "output": ff.output, "kind": "clock",
                        "edge": act_edge, **tab})
    res["clock_power"] = {str(s): cpow[s] for s in (0, 1)}
    res["data_power"] = dpow
    res["first_wall_s"] = round(time.monotonic() - t0, 2)

    # second process: constraints and pulse widths, from the nominal CLK -> Q
    rl = REF_LOAD_I

    def nominal(j, q_new):
        return tab["cell_rise" if q_new else "cell_fall"][j][rl] * 1e-9

    b2 = FlopBench(cell, corner, build_dir)
    for p in ff.inputs:
        side, pos = ff.side_vector(p)
        for check in ("S", "H"):
            for de in ("rise", "fall"):
                new = 1 if de == "rise" else 0
                captured = new if check == "S" else 1 - new
                qn = ff.next_q(dict(side, **{p: captured}))
                for i in CONSTRAINT_DATA_I:
                    for j in CONSTRAINT_CLOCK_I:
                        b2.add_constraint(check, p, de, i, j, nominal(j, qn))
    for level in ("high", "low"):
        for stored in (0, 1):
            b2.add_pulse_width(level, stored, nominal(REF_SLEW_I, stored))
    tables, widths = {}, {"high": 0.0, "low": 0.0}
    for tag, vals in b2.run():
        lo, hi, okg, okf = vals
        if tag[0] == "W":
            if okg < 1:
                raise RuntimeError(f"{cell.name} {corner.name} pulse width {tag[1]}: "
                                   "no trial passed")
            widths[tag[1]] = max(widths[tag[1]], hi)
            continue
        check, p, de, i, j = tag[0], tag[1], tag[2], int(tag[3]), int(tag[4])
        if okg < 1 or okf < 1:
            raise RuntimeError(f"{cell.name} {corner.name} {check} {p} {de} ({i},{j}): the "
                               f"bisection never {'passed' if okg < 1 else 'failed'}")
        t = tables.setdefault((check, p, de), [[None] * len(CONSTRAINT_CLOCK_I)
                                              for _ in CONSTRAINT_DATA_I])
        t[CONSTRAINT_DATA_I.index(i)][CONSTRAINT_CLOCK_I.index(j)] = sig(hi * 1e9)
    res["min_pulse_width"] = {k: sig(v * 1e9) for k, v in widths.items()}
    for p in ff.inputs:
        for check, name in (("S", "setup"), ("H", "hold")):
            res["constraints"].append({
                "input": p, "related": ff.clock, "check": name, "clock_edge": ff.edge,
                "index_data_slew_ns": [C.INDEX_SLEW_NS[i] for i in CONSTRAINT_DATA_I],
                "index_clock_slew_ns": [C.INDEX_SLEW_NS[j] for j in CONSTRAINT_CLOCK_I],
                "rise": tables[(check, p, "rise")], "fall": tables[(check, p, "fall")]})
    res["wall_s"] = round(time.monotonic() - t0, 2)
    return res


def clock_energy(cell, corner, slew_ns, build_dir):
    """Supply energy (J) of one clock cycle (both edges) at `slew_ns`, the stored value
    unchanged (data held at it), for a stored 0 and 1: {0: J, 1: J}."""
    b = FlopBench(cell, corner, build_dir)
    for stored in (0, 1):
        b.add_clock_power(0, stored, slew_ns=slew_ns)
    return {int(tag[2]): -(vals[0] + vals[3]) * corner.vdd for tag, vals in b.run()}


# -- energy per clock cycle (reports/compare.md: our flops beside the kit's) -------------
CYCLE_PERIOD_S = 5e-9    # 200 MHz: far below either flop's f_max, far above the leakage limit
CYCLE_WARMUP = 2         # cycles before the measured window
CYCLE_COUNT = 8          # measured cycles (even: D toggling returns to its start)
CYCLE_MODES = ("toggle", "held0", "held1")


def cycle_energy(netlist, subckt, pins, supply, ground, model_lib, section, temp, vdd,
                 clock, data, output, ties, slew_ns, load_pf, work):
    """Energy per clock cycle of a positive-edge flop in one ngspice run, three copies of
    it side by side: D toggling every cycle (Q toggles every cycle), D held at 0, D held
    at 1. Each copy has its own supply and clock sources; the clock is a `slew_ns` (20-80
    %) trapezoid of period CYCLE_PERIOD_S, D changes a quarter period before each rising
    edge, Q drives `load_pf`, other inputs are tied (`ties` {pin: 0/1}). Measured over
    CYCLE_COUNT cycles after CYCLE_WARMUP, windows starting with the clock low:
      supply  energy drawn from the supply pin per cycle (includes charging the load),
      clock   charge drawn from the clock source into the CLK pin per cycle x VDD: what a
              CMOS clock driver draws from its own supply to drive the pin,
    and, in the toggling copy, CLK -> Q (50 % to 50 %) for Q rising and Q falling.
    `netlist` is the text of a file holding `.subckt subckt pins...`; `model_lib`,
    `section` the ngspice corner library. Returns {mode: {supply, clock} J,
    'cell_rise', 'cell_fall' s}."""
    import subprocess
    work, env = C.ngspice_dir(work)        # the kit's .spiceinit, one thread
    (work / "dut.sp").write_text(netlist)
    per, tr = CYCLE_PERIOD_S, ramp_s(slew_ns)
    a = (CYCLE_WARMUP + 0.4) * per            # clock low, D settled, before an edge
    b = a + CYCLE_COUNT * per
    lines = [f"* cycle energy of {subckt}", f".lib {model_lib} {section}", f".temp {temp}",
             ".include dut.sp"]
    for m, mode in enumerate(CYCLE_MODES):
        nodes = []
        for p in pins:
            if p == supply:
                nodes.append(f"vdd{m}")
            elif p == ground:
                nodes.append("0")
            elif p in (clock, data, output):
                nodes.append(f"{p}{m}")
            elif p in ties:
                nodes.append("vdd{m}".format(m=m) if ties[p] else "0")
            else:
                nodes.append(f"nc_{p}{m}")      # an output left open (Q_N)
        lines += [f"X{m} {' '.join(nodes)} {subckt}", f"VS{m} vdd{m} 0 DC {vdd}",
                  f"VC{m} {clock}{m} 0 PULSE(0 {vdd} {per / 2 - tr / 2:.6g} {tr:.6g} "
                  f"{tr:.6g} {per / 2 - tr:.6g} {per:.6g})",
                  f"CL{m} {output}{m} 0 {load_pf * 1e-12:.6g}"]
        if mode == "toggle":
            lines.append(f"VD{m} {data}{m} 0 PULSE(0 {vdd} {per / 4 - tr / 2:.6g} {tr:.6g} "
                         f"{tr:.6g} {per - tr:.6g} {2 * per:.6g})")
        else:
            lines.append(f"VD{m} {data}{m} 0 DC {vdd if mode == 'held1' else 0}")
    tm = min(tr / 10, 10e-12)
    h = vdd / 2
    lines += [".control", "set noaskquit", f"tran {tm / 4:.4g} {b + 1e-12:.6g} 0 {tm:.4g}"]
    names = []
    for m, _ in enumerate(CYCLE_MODES):
        lines += [f"let pwc{m} = (abs(i(VC{m})) - i(VC{m})) / 2",
                  f"meas tran ens{m} integ i(VS{m}) from={a:.6g} to={b:.6g}",
                  f"meas tran enc{m} integ pwc{m} from={a:.6g} to={b:.6g}"]
        names += [f"ens{m}", f"enc{m}"]
    for n in (0, 1):     # two consecutive edges of the toggling copy: one rise, one fall
        t = a + n * per
        lines += [f"meas tran lvq{n} find v({output}0) at={t:.6g}",
                  f"meas tran dlq{n} trig v({clock}0) val={h:.6g} td={t:.6g} rise=1 "
                  f"targ v({output}0) val={h:.6g} td={t:.6g} cross=1"]
        names += [f"lvq{n}", f"dlq{n}"]
    lines += ['echo "' + " ".join(f"$&{x}" for x in names) + '" > results.txt',
              "quit", ".endc", ".end"]
    (work / "cycle.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "cycle.sp"], cwd=work, env=env,
                       capture_output=True, text=True)
    res = work / "results.txt"
    text = res.read_text().split() if res.exists() else []
    try:
        vals = [float(x) for x in text]
    except ValueError:
        vals = []
    if p.returncode != 0 or len(vals) != len(names):
        raise RuntimeError(f"cycle energy of {subckt} ({section}) failed:\n"
                           f"{' '.join(text)}\n{p.stdout[-2000:]}{p.stderr[-1000:]}")
    v = dict(zip(names, vals))
    out = {mode: {"supply": -v[f"ens{m}"] * vdd / CYCLE_COUNT,
                  "clock": v[f"enc{m}"] * vdd / CYCLE_COUNT} for m, mode in enumerate(CYCLE_MODES)}
    q0, q1 = v["lvq0"] > h, v["lvq1"] > h
    if q0 == q1:
        raise RuntimeError(f"{subckt} ({section}): Q did not toggle with D")
    out["cell_rise"], out["cell_fall"] = (v["dlq1"], v["dlq0"]) if q0 else (v["dlq0"], v["dlq1"])
    return out
