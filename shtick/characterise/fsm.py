"""Characterisation of a clocked cell with several bits of state (shtick.views.fsm: the 2/3
divider cell), per corner.

The netlist is the Magic-extracted one when the build dir holds the built cell, else the
cell's schematic (its CDL): `netlist_source` decides, and the result says which
("netlist": "extracted" / "schematic"), so the Liberty and the datasheet can state it.

The cell has no reset and its state at the start of a run is unknown (no input sets it).
Every run therefore starts with the same prefix: WARMUP_CYCLES cycles, then the shortest
synchronising word of its state machine (StateMachine.synchronising_word: a sequence of
data vectors that takes every reached state to one state), all at the fixed clock slew.
After it the state is known, and every later sample is predicted by the state machine
read from the transistors; a run whose samples disagree with the prediction (an output not
within SETTLED of the predicted rail just before a rising clock edge or at the end) fails.
Data inputs change early in the clock's idle phase (DATA_AFTER_S after its edge).

  clock-slew limit  per slew of the library grid, at the grid's smallest and largest load
                    on every output: after the prefix, TOGGLE_REPEAT cycles of every data
                    vector in turn at the slew under test; the cell works at that slew when
                    every sample agrees with the prediction. The limit is the largest grid
                    slew up to which (every smaller slew too) it works at every corner
                    characterised together; tables run over the slews up to it;
  clock arcs        CLK -> each output at the active edge over clock slew x load (the slews
                    up to this corner's limit x the 7 loads), the swept load on that
                    output and the grid's smallest on the others: after the prefix, the
                    shortest data-vector sequence (found on the state machine) in which the
                    output rises at one edge and falls at a later one, at the slew under
                    test; delay 50 % -> 50 %, transition 20-80 %;
  setup / hold      of every data input to the active edge, data rising and falling, over
                    data slew x clock slew (the dynamic cells' 2 x 2 points, the clock slews
                    not above the limit), by bisection: the shortest sequence (state
                    machine) that reaches a state in which the input decides the next state
                    observably (the outputs differ within CONTINUE_MAX further edges), the
                    input's edge moved against that capturing edge. A trial passes when
                    every later sample agrees with the prediction for the captured value
                    and every output edge predicted at the capturing edge and the next one
                    crosses 50 % by the nominal CLK -> output delay plus PUSHOUT - 1 of it
                    (counted from the start of the clock ramp), as the flip-flops' criterion;
                    reported at the passing end of the final bracket; both ends of every
                    bracket are simulated first (the passing end must pass, the failing end
                    fail);
  pulse widths      min_pulse_width_high / _low: bisection of the clock's high (low) time
                    at the fixed slew over the cycles of the first output's arc sequence;
                    passes when every sample agrees with the prediction. When the narrowest
                    drawable pulse (ramps touching) already passes, it is reported;
  pin capacitance   CLK: charge of its rising and falling ramps (reference slew and load);
                    each data input: charge of its edges with the clock at its idle level;
  leakage           per (reached state, clock level, data vector): the cell's dissipation
                    with its clock stopped in it (shtick.characterise.stopped), reached by
                    the prefix and the shortest vector sequence into the state (through the
                    data vector itself at the last edge where a reached state leads there
                    with it), the outputs checked against the state; averaged per condition
                    on the pins (CLK, data, outputs).

No internal power is written for this cell (docs/dynamic-views.md says so).
"""
import itertools
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shtick.characterise import specs
from shtick.characterise import corners as C
from shtick.characterise.characterise import sig
from shtick.characterise.checks import (RESIM_TOL, claimed_slew_check,  # noqa: F401
                                        claimed_slew_limit, clock_resim_check)
from shtick.characterise.dynamic import (CONSTRAINT_CLOCK_I, CONSTRAINT_DATA_I,
                                         FIXED_CLOCK_SLEW_NS, R_SETTLE, REF_LOAD_I,
                                         REF_SLEW_I, T0, DynBench, _tmax, parse_results,
                                         ramp_s)
from shtick.characterise.flop import PUSHOUT, SETTLED, bisect_steps
from shtick.characterise.netlist import canonical_netlist
from shtick.characterise.stopped import RUN_EDGES, StoppedClock
from shtick.views.fsm import StateMachine

WARMUP_CYCLES = 2        # cycles before the synchronising word (into the reached states)
TOGGLE_REPEAT = 3        # cycles per data vector in the clock-slew check
SETTLE_S = 2e-9          # after each clock ramp, plus R_SETTLE x the largest load
DATA_AFTER_S = 0.15e-9   # data change after the idle clock edge's ramp
SETUP_GOOD_S = 2.0e-9    # data this long before the clock ramp (beyond the ramps) passes
CONTINUE_MAX = 3         # edges after a capture within which it must be observable
SEQ_MAX = 6              # longest vector sequence searched for an arc
JOBS = 1                 # ngspice runs at a time inside one cell's characterisation
HEADS = {"G": 3, "K": 4, "S": 2, "Q": 2, "L": 2}


def netlist_source(build_dir, cell_name):
    """'pex' when `build_dir` holds the built cell (its build.json lists it and its GDS is
    there), else 'schematic'."""
    if build_dir:
        bj = Path(build_dir) / "build.json"
        if bj.exists() and cell_name in json.loads(bj.read_text()).get("cells", {}) \
                and (Path(build_dir) / f"{cell_name}.gds").exists():
            return "pex"
    return "schematic"


def _label(source):
    return "extracted" if source == "pex" else "schematic"


# -- sequences on the state machine -------------------------------------------------------
def prefix(m):
    """(vectors, state after them): WARMUP_CYCLES of the synchronising word's first vector,
    then the word."""
    found = m.synchronising_word()
    if found is None:
        raise ValueError(f"{m.cell.name}: no synchronising word: the bench cannot know the "
                         "state")
    word, s0 = found
    return [word[0]] * WARMUP_CYCLES + word, s0


def arc_sequence(m, s0, out):
    """Shortest vector sequence from s0 in which `out` rises at one edge and falls at a
    later one: (vectors, rising edge index, falling edge index)."""
    k = m.outputs.index(out)
    vecs = m.vectors()
    for n in range(2, SEQ_MAX + 1):
        for seq in itertools.product(range(len(vecs)), repeat=n):
            vs = [vecs[i] for i in seq]
            obs = [m.observe(s0)[k]] + [m.observe(s)[k] for s in m.run(s0, vs)]
            rise = next((e for e in range(n) if obs[e] == 0 and obs[e + 1] == 1), None)
            if rise is None:
                continue
            fall = next((e for e in range(rise + 1, n) if obs[e] == 1 and obs[e + 1] == 0),
                        None)
            if fall is not None:
                return vs[:fall + 1], rise, fall
    raise ValueError(f"{m.cell.name}: {out} never rises and falls")


def capture_sequence(m, s0, inp):
    """Shortest (pre vectors, side vector, continuation vector, continuation length) such
    that after `pre` from s0 the input `inp` at the next edge (others at `side`) decides
    the next state, and the two next states give different outputs within the capture edge
    and `length` continuation edges."""
    vecs = m.vectors()
    for n in range(0, SEQ_MAX):
        for seq in itertools.product(range(len(vecs)), repeat=n):
            pre = [vecs[i] for i in seq]
            s = m.run(s0, pre)[-1] if pre else s0
            for side in vecs:
                if side[inp] != 0:
                    continue
                a, b = m.step(side, s), m.step(dict(side, **{inp: 1}), s)
                if a == b:
                    continue
                for cont in vecs:
                    for e in range(CONTINUE_MAX + 1):
                        oa = [m.observe(a)] + [m.observe(x) for x in m.run(a, [cont] * e)]
                        ob = [m.observe(b)] + [m.observe(x) for x in m.run(b, [cont] * e)]
                        if oa != ob:
                            return pre, side, cont, max(e, 1)
    raise ValueError(f"{m.cell.name}: {inp} never decides the state observably")


def busiest(m, s0, n=SEQ_MAX):
    """One data vector repeated n times, the one whose outputs change most often from s0
    (no data edge then falls inside a narrow clock phase)."""
    def changes(v):
        obs = [m.observe(s0)] + [m.observe(s) for s in m.run(s0, [v] * n)]
        return sum(a != b for x, y in zip(obs, obs[1:]) for a, b in zip(x, y))
    best = max(m.vectors(), key=changes)
    return [best] * n


def rich_sequence(m):
    """Every data vector TOGGLE_REPEAT times in turn (the clock-slew check)."""
    return [v for v in m.vectors() for _ in range(TOGGLE_REPEAT)]


# -- the bench -------------------------------------------------------------------------
class FsmBench(StoppedClock, DynBench):
    """One deck (DynBench's PWL sources rewritten with `alter`), a load on every output;
    the leakage states with the clock stopped (shtick.characterise.stopped)."""

    def __init__(self, cell, corner, build_dir=None, stopped=False):
        super().__init__(cell, corner, build_dir)
        self.m = self.reading = StateMachine(cell)
        self.stopped = stopped
        self.source = netlist_source(build_dir, cell.name)
        self.rf = ramp_s(FIXED_CLOCK_SLEW_NS)

    def header(self, netlist_name):
        out = super().header(netlist_name)
        for o in self.m.outputs:
            out.append(f"CL_{o} {o} 0 1e-15")
        return out

    def netlist(self, work):
        from shtick.characterise.netlist import netlist_file
        path = netlist_file(self.build_dir, self.cell, work / "cell.sp", source=self.source)
        path = canonical_netlist(path) if self.source == "pex" else path
        return self._bring_out(path) if self.stopped else path

    def parse(self, text):
        """Bisection trials (tag S) may fail a measurement (an output that never
        crosses): such a value is NaN, and the trial fails; elsewhere it is an error."""
        rows, rest = [], []
        for line in text.splitlines():
            f = line.split()
            if f and f[0] == "S":
                vals = []
                for x in f[HEADS["S"]:]:
                    try:
                        vals.append(float(x))
                    except ValueError:
                        vals.append(float("nan"))
                rows.append((f[:HEADS["S"]], vals))
            else:
                rest.append(line)
        return parse_results("\n".join(rest), self.cell.name, HEADS) + rows

    # -- one run ---------------------------------------------------------------------
    def sequence(self, vecs, cycles, loads, final_low=None):
        """Clock cycles and data: `vecs` one data vector per cycle, `cycles` one (ramp s,
        low s, high s) per cycle (the low phase comes first; the vector is applied
        DATA_AFTER_S into it). Returns (clock edges, data edges {pin: [...]}, initial levels,
        [(rise start, rise t50, fall t50)] per cycle, stop)."""
        m, clk, rf = self.m, self.m.clock, self.rf
        act = 1 if m.edge == "rise" else 0
        t = T0
        ck, data = [], {p: [] for p in m.inputs}
        level = dict(vecs[0])
        times = []
        for k, (v, (r, low, high)) in enumerate(zip(vecs, cycles)):
            tdata = t + DATA_AFTER_S + rf / 2
            if k:
                for p in m.inputs:
                    if v[p] != level[p]:
                        data[p].append((tdata, rf, v[p]))
                        level[p] = v[p]
            rs = t + low
            ck.append((rs + r / 2, r, act))
            fs = rs + r + high
            ck.append((fs + r / 2, r, 1 - act))
            times.append((rs, rs + r / 2, fs + r / 2, tdata))
            t = fs + r
        stop = t + (final_low if final_low is not None else SETTLE_S + R_SETTLE * max(loads.values()))
        return ck, data, {clk: 1 - act, **vecs[0]}, times, stop

    def phase(self, ramp, cl):
        return ramp + SETTLE_S + R_SETTLE * cl

    def prefix_cycles(self, cl):
        vecs, s0 = prefix(self.m)
        h = self.phase(self.rf, cl)
        lo = max(h, DATA_AFTER_S + self.rf + 1e-9)
        return vecs, [(self.rf, lo, h)] * len(vecs), s0

    def add_run(self, tag, vecs, cycles, loads, measure=(), extra=(), override=None,
                final_low=None):
        """Apply the sequence, run, echo: every output at every sample (just before each
        rising ramp, and at the end), then per (edge index, output, direction) in
        `measure` the delay CLK 50 % -> output 50 % and the 20-80 % transition, then the
        `extra` measurement names (lines given as callables of the times)."""
        m, clk = self.m, self.m.clock
        ck, data, init, times, stop = self.sequence(vecs, cycles, loads, final_low)
        if override:
            ck, data = override(ck, data, times)
        self.apply(init, {clk: ck, **data})
        for o in m.outputs:
            self.lines.append(f"alter CL_{o} = {loads[o]:.6g}")
        k = len(self.lines)
        cl = max(loads.values())
        tm = _tmax(self.rf, load=cl)
        self.lines.append(f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}")
        names = []
        samples = [x[0] - 0.02e-9 for x in times] + [stop - 1e-12]
        for n, t in enumerate(samples):
            for mo, o in enumerate(m.outputs):
                nm = f"g{n}_{mo}_{k}"
                self.lines.append(f"meas tran {nm} find v({o}) at={t:.6g}")
                names.append(nm)
        v = self.vdd
        lo, hi = v * C.SLEW_LO_PCT / 100, v * C.SLEW_HI_PCT / 100
        for n, (e, o, d) in enumerate(measure):
            rs, t50 = times[e][:2]
            s0, s1 = (lo, hi) if d == "rise" else (hi, lo)
            self.lines += [f"meas tran c{n}_{k} when v({o})={v / 2:.6g} td={rs:.6g} cross=1",
                           f"meas tran s{n}_{k} trig v({o}) val={s0:.6g} td={rs:.6g} {d}=1 "
                           f"targ v({o}) val={s1:.6g} td={rs:.6g} {d}=1",
                           f"let d{n}_{k} = c{n}_{k} - {t50:.6g}"]
            names += [f"d{n}_{k}", f"s{n}_{k}"]
        for line, nm in (x(times, k) for x in extra):
            self.lines.append(line)
            names.append(nm)
        self._echo(tag, names)
        return len(samples), times


def _samples_ok(m, vals, n_samples, vdd, predicted):
    """vals: the sample block; predicted: [observation or None] per sample."""
    no = len(m.outputs)
    for n in range(n_samples):
        want = predicted[n]
        if want is None:
            continue
        for k, o in enumerate(m.outputs):
            x = vals[n * no + k]
            if not abs(x - vdd * want[k]) <= SETTLED * vdd:
                return False
    return True


def _predicted(m, vecs, npre, s0):
    """Predicted observation per sample: None over the prefix, then the state machine's."""
    states = m.run(s0, vecs[npre:])
    obs = [None] * npre + [m.observe(s0)] + [m.observe(s) for s in states]
    return obs


def _run_all(benches, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [r for rows in pool.map(lambda b: b.run(), benches) for r in rows]


def _split(cell, corner, build_dir, adds, jobs):
    """Spread `adds` (callables of a bench) over `jobs` benches; their parsed rows."""
    jobs = max(1, min(jobs, len(adds)))
    benches = [FsmBench(cell, corner, build_dir) for _ in range(jobs)]
    for n, add in enumerate(adds):
        add(benches[n % jobs])
    return _run_all(benches, jobs)


# -- the clock-slew check ----------------------------------------------------------------
def works_at(cell, corner, build_dir, slews_ns, jobs=1):
    """{slew ns: the cell follows its state machine at the grid's smallest and largest load
    on every output} (simulated)."""
    m = StateMachine(cell)
    rich = rich_sequence(m)
    res = {}
    adds = []
    for n, s in enumerate(slews_ns):
        for j in (0, len(C.INDEX_LOAD_PF) - 1):
            def add(b, n=n, s=s, j=j):
                cl = C.INDEX_LOAD_PF[j] * 1e-12
                pv, pc, s0 = b.prefix_cycles(cl)
                r = ramp_s(s)
                h = b.phase(r, cl)
                cyc = pc + [(r, max(h, DATA_AFTER_S + b.rf + 1e-9), h)] * len(rich)
                ns, _ = b.add_run(f"G {n} {j}", pv + rich, cyc, {o: cl for o in m.outputs})
                b.meta[(n, j)] = (ns, _predicted(m, pv + rich, len(pv), s0))
            adds.append(add)
    jobs = max(1, min(jobs, len(adds)))
    benches = [FsmBench(cell, corner, build_dir) for _ in range(jobs)]
    for b in benches:
        b.meta = {}
    for n, add in enumerate(adds):
        add(benches[n % jobs])
    meta = {k: v for b in benches for k, v in b.meta.items()}
    for n, s in enumerate(slews_ns):
        res[s] = True
    for tag, vals in _run_all(benches, jobs):
        n, j = int(tag[1]), int(tag[2])
        ns, pred = meta[(n, j)]
        res[slews_ns[n]] &= _samples_ok(m, vals, ns, corner.vdd, pred)
    return res


def slew_limit_index(ok):
    n = -1
    for i, s in enumerate(C.INDEX_SLEW_NS):
        if not ok.get(s, False):
            break
        n = i
    return n


# -- arcs --------------------------------------------------------------------------------
def add_arc(b, out, slew_ns, load_pf, tag):
    """CLK -> out at (slew, load): the arc sequence after the prefix at the slew under
    test. Echo: samples, then (delay, transition) of the rising and the falling edge."""
    m = b.m
    cl = load_pf * 1e-12
    small = C.INDEX_LOAD_PF[0] * 1e-12
    loads = {o: cl if o == out else small for o in m.outputs}
    pv, pc, s0 = b.prefix_cycles(cl)
    seq, rise, fall = arc_sequence(m, s0, out)
    r = ramp_s(slew_ns)
    h = b.phase(r, cl)
    cyc = pc + [(r, max(h, DATA_AFTER_S + b.rf + 1e-9), h)] * len(seq)
    npre = len(pv)
    ns, _ = b.add_run(tag, pv + seq, cyc, loads,
                      measure=[(npre + rise, out, "rise"), (npre + fall, out, "fall")])
    return ns, _predicted(m, pv + seq, npre, s0)


def arc_values(m, vals, ns, pred, vdd, where):
    if not _samples_ok(m, vals, ns, vdd, pred):
        raise RuntimeError(f"{m.cell.name} {where}: the cell did not follow its state "
                           "machine")
    no = len(m.outputs)
    d1, s1, d2, s2 = vals[ns * no:ns * no + 4]
    return {"cell_rise": d1 * 1e9, "rise_transition": abs(s1) * 1e9,
            "cell_fall": d2 * 1e9, "fall_transition": abs(s2) * 1e9}


def arc_point(cell, corner, out, slew_ns, load_pf, build_dir):
    """CLK -> `out` at one (slew, load) point (fresh simulation): {cell_rise: ns, ...}."""
    b = FsmBench(cell, corner, build_dir)
    ns, pred = add_arc(b, out, slew_ns, load_pf, f"K {out} 0 0")
    (_tag, vals), = b.run()
    return arc_values(b.m, vals, ns, pred, corner.vdd, f"{corner.name} CLK->{out}")


# -- bisections --------------------------------------------------------------------------
class Bisect:
    """x in [lo (fails), hi (passes)]; `add(bench, x, tag)` writes a trial and returns its
    judge (a callable of the echoed values -> pass)."""

    def __init__(self, key, lo, hi, add, all_pass_ok=False):
        self.key, self.lo, self.hi, self.add = key, lo, hi, add
        self.all_pass_ok = all_pass_ok
        self.steps = bisect_steps(hi - lo)
        self.result = None


def run_bisections(cell, corner, build_dir, items, jobs):
    """Lock-step: first both ends of every bracket, then one trial of each per round."""
    def batch(trials):
        jobs_n = max(1, min(jobs, len(trials)))
        benches = [FsmBench(cell, corner, build_dir) for _ in range(jobs_n)]
        judges = {}
        for n, (it, x, tag) in enumerate(trials):
            judges[tag] = it.add(benches[n % jobs_n], x, tag)
        return {" ".join(t): judges[" ".join(t)](v) for t, v in _run_all(benches, jobs_n)}
    ends = []
    for n, it in enumerate(items):
        ends += [(it, it.lo, f"S e{n}lo"), (it, it.hi, f"S e{n}hi")]
    ok = batch(ends)
    live = []
    for n, it in enumerate(items):
        lo_ok, hi_ok = ok[f"S e{n}lo"], ok[f"S e{n}hi"]
        if not hi_ok:
            raise RuntimeError(f"{cell.name} {corner.name} {it.key}: the passing end "
                               f"({it.hi * 1e9:.3g} ns) fails")
        if lo_ok:
            if not it.all_pass_ok:
                raise RuntimeError(f"{cell.name} {corner.name} {it.key}: the failing end "
                                   f"({it.lo * 1e9:.3g} ns) passes")
            it.result = it.lo
        else:
            live.append(it)
    for step in range(max((it.steps for it in live), default=0)):
        todo = [it for it in live if step < it.steps]
        xs = {id(it): (it.lo + it.hi) / 2 for it in todo}
        ok = batch([(it, xs[id(it)], f"S b{n}") for n, it in enumerate(todo)])
        for n, it in enumerate(todo):
            if ok[f"S b{n}"]:
                it.hi = xs[id(it)]
            else:
                it.lo = xs[id(it)]
    for it in live:
        it.result = it.hi
    return {it.key: it.result for it in items}


def _allowed(nominal_s, ramp):
    return nominal_s + (PUSHOUT - 1) * (nominal_s + ramp / 2)


def constraint_item(cell, corner, check, inp, data_edge, i, j, nominal):
    """A Bisect of setup ('setup') / hold ('hold') of `inp` for its `data_edge` at data
    slew index i, clock slew index j. nominal(out, direction, clock slew ns) -> s."""
    m = StateMachine(cell)
    b0 = FsmBench.__new__(FsmBench)      # only for its constants
    b0.rf, b0.m = ramp_s(FIXED_CLOCK_SLEW_NS), m
    pv, s0 = prefix(m)
    pre, side, cont, length = capture_sequence(m, s0, inp)
    new = 1 if data_edge == "rise" else 0
    captured = new if check == "setup" else 1 - new
    before = 1 - new
    rd, rc = ramp_s(C.INDEX_SLEW_NS[i]), ramp_s(C.INDEX_SLEW_NS[j])
    cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
    slew_c = C.INDEX_SLEW_NS[j]
    margin = rc / 2 + rd / 2
    nom_max = max(nominal(o, d, slew_c) for o in m.outputs for d in ("rise", "fall"))
    if check == "setup":
        lo0, hi0 = -(margin + nom_max), margin + SETUP_GOOD_S
    else:
        lo0, hi0 = -(margin + SETUP_GOOD_S), margin + nom_max
    vecs = pv + pre + [dict(side, **{inp: before if check == "setup" else captured})] \
        + [cont] * length
    npre = len(pv)
    ce = len(pv) + len(pre)                      # index of the capturing edge
    capv = dict(side, **{inp: captured})
    states_pre = m.run(s0, pre)
    s_cap = states_pre[-1] if pre else s0
    after = m.run(s_cap, [capv] + [cont] * length)
    pred = [None] * npre + [m.observe(s0)] + [m.observe(s) for s in states_pre] + \
        [m.observe(s) for s in after]
    # the output edges predicted at the capturing edge and the next one
    obs = [m.observe(s_cap)] + [m.observe(s) for s in after]
    checks = []
    for e in (0, 1):
        if e >= len(obs) - 1:
            break
        for k, o in enumerate(m.outputs):
            if obs[e][k] != obs[e + 1][k]:
                d = "rise" if obs[e + 1][k] else "fall"
                r = rc if e == 0 else b0.rf
                sl = slew_c if e == 0 else FIXED_CLOCK_SLEW_NS
                checks.append((ce + e, o, d, _allowed(nominal(o, d, sl), r)))
    h_fixed = b0.phase(b0.rf, cl)
    low_cap = DATA_AFTER_S + b0.rf + rd + SETUP_GOOD_S + 2 * margin + 0.5e-9
    cyc = [(b0.rf, max(h_fixed, DATA_AFTER_S + b0.rf + 1e-9), h_fixed)] * len(vecs)
    cyc[ce] = (rc, low_cap, max(b0.phase(rc, cl), rd + max(hi0, -lo0) + 1e-9))

    def add(b, x, tag):
        def override(ck, data, times):
            # the input's edges rebuilt: its vector levels, the variable edge at the
            # capturing edge, and the continuation's level restored in the next cycle
            rf = b0.rf
            ed, lvl = [], vecs[0][inp]
            for k in range(1, len(vecs)):
                tk = times[k][3]
                if k == ce + 1:
                    ed.append((tk, rf, vecs[k][inp]))
                    lvl = vecs[k][inp]
                elif vecs[k][inp] != lvl:
                    ed.append((tk, rf, vecs[k][inp]))
                    lvl = vecs[k][inp]
                if k == ce:
                    t50 = times[ce][1]
                    ed.append((t50 - x if check == "setup" else t50 + x, rd, new))
                    lvl = new
            return ck, {**data, inp: ed}
        ns, _ = b.add_run(tag, vecs, cyc, {o: cl for o in m.outputs},
                          measure=[(e, o, d) for e, o, d, _ in checks], override=override)

        def judge(vals):
            if not _samples_ok(m, vals, ns, b.vdd, pred):
                return False
            no = len(m.outputs)
            for n, (_e, _o, _d, allowed) in enumerate(checks):
                if not vals[ns * no + 2 * n] <= allowed:       # NaN: never crossed
                    return False
            return True
        return judge
    return Bisect(f"{check} {inp} {data_edge} {i} {j}", lo0, hi0, add)


def pulse_item(cell, corner, level):
    """A Bisect of the clock's `level` ('high'/'low') time (50 % to 50 %) at the fixed slew
    over the first output's arc sequence."""
    m = StateMachine(cell)
    b0 = FsmBench.__new__(FsmBench)
    b0.rf, b0.m = ramp_s(FIXED_CLOCK_SLEW_NS), m
    r = b0.rf
    cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
    pv, s0 = prefix(m)
    seq = busiest(m, s0)
    vecs = pv + seq
    pred = _predicted(m, vecs, len(pv), s0)
    h = b0.phase(r, cl)
    active_high = m.edge == "rise"
    lo0, hi0 = r, r + 3e-9

    def add(b, x, tag):
        w = x - r                     # 50 % to 50 %: the flat part is x - ramp
        cyc = [(r, max(h, DATA_AFTER_S + r + 1e-9), h)] * len(pv)
        for _ in seq:
            if (level == "high") == active_high:
                cyc.append((r, max(h, DATA_AFTER_S + r + 1e-9), w))
            else:
                cyc.append((r, w, h))
        ns, _ = b.add_run(tag, vecs, cyc, {o: cl for o in m.outputs})
        return lambda vals: _samples_ok(m, vals, ns, b.vdd, pred)
    return Bisect(f"width {level}", lo0, hi0, add, all_pass_ok=True)


# -- pin capacitance and leakage ----------------------------------------------------------
def add_pin_charges(b):
    """After the prefix: the clock held at its idle level while every data input rises
    and falls (reference slew), then one clock cycle at the reference slew; echo the charge
    of each edge (tag Q <pin>)."""
    m = b.m
    cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
    r = ramp_s(C.INDEX_SLEW_NS[REF_SLEW_I])
    pv, pc, s0 = b.prefix_cycles(cl)
    win = r + 1.0e-9
    quiet = 2 * len(m.inputs) * (win + 0.2e-9) + 2e-9
    h = b.phase(r, cl)
    cyc = pc + [(r, quiet, h)]
    vecs = pv + [pv[-1]]
    res = {}

    def override(ck, data, times):
        t = times[-1][3] + b.rf + 0.5e-9
        data = {p: list(e) for p, e in data.items()}
        lvl = dict(pv[-1])
        for p in m.inputs:
            a, bb = t + r / 2, t + win + r / 2
            data[p] += [(a, r, 1 - lvl[p]), (bb, r, lvl[p])]
            res[p] = (t, t + win, t + 2 * win)
            t += 2 * win + 0.2e-9
        return ck, data
    # the data edges' charges, then the clock's
    rows = []
    for p in m.inputs:
        rows.append(lambda times, k, p=p: (
            f"meas tran qr_{p}_{k} integ i(V_{p}) from={res[p][0]:.6g} to={res[p][1]:.6g}",
            f"qr_{p}_{k}"))
        rows.append(lambda times, k, p=p: (
            f"meas tran qf_{p}_{k} integ i(V_{p}) from={res[p][1]:.6g} to={res[p][2]:.6g}",
            f"qf_{p}_{k}"))
    clk = m.clock
    rows.append(lambda times, k: (
        f"meas tran qr_c_{k} integ i(V_{clk}) from={times[-1][0]:.6g} "
        f"to={times[-1][0] + win:.6g}", f"qr_c_{k}"))
    rows.append(lambda times, k: (
        f"meas tran qf_c_{k} integ i(V_{clk}) from={times[-1][2] - r / 2:.6g} "
        f"to={times[-1][2] - r / 2 + win:.6g}", f"qf_c_{k}"))
    ns, _ = b.add_run("Q pins", vecs, cyc, {o: cl for o in m.outputs}, extra=rows,
                      override=override)
    return ns, _predicted(m, vecs, len(pv), s0)


def paths(m, s0):
    """{state code: the shortest data-vector sequence that takes s0 there} (breadth first;
    the empty sequence for s0)."""
    found, layer = {s0: []}, [s0]
    while layer:
        nxt = []
        for s in layer:
            for v in m.vectors():
                t = m.step(v, s)
                if t not in found:
                    found[t] = found[s] + [v]
                    nxt.append(t)
        layer = nxt
    return found


def leakage_states(m):
    """[(when condition, vectors, final vector, clock level, {output: 0/1})]: every reached
    state at both clock levels with every data vector. The vectors are the prefix and the
    shortest sequence into the state, its last active edge the one that stores the state
    (the clock then stays at the active level or returns once to the idle one); the final
    vector is applied after that. Where a reached state leads into the state with the
    final vector itself, the sequence goes through it, so the data are the same before and
    after the last edge (as a cell whose inputs stay put when its clock stops)."""
    pv, s0 = prefix(m)
    way = paths(m, s0)
    out = []
    for code in m.states:
        if code not in way:
            raise ValueError(f"{m.cell.name}: state {code} is not reached after the "
                             "synchronising word")
        outs = {o: m.output(o, code) for o in m.outputs}
        for lvl in (0, 1):
            for vec in m.vectors():
                pins = {m.clock: lvl, **vec, **outs}
                when = "&".join(("" if pins[p] else "!") + p
                                for p in [m.clock] + m.inputs + m.outputs)
                into = [way[s] + [vec] for s in m.states
                        if s in way and m.step(vec, s) == code]
                seq = pv + (min(into, key=len) if into else way[code])
                # a running cell: at least RUN_EDGES edges, the first vector repeated
                seq = [seq[0]] * max(0, RUN_EDGES - len(seq)) + seq
                out.append((when, seq, vec, lvl, outs))
    return out


def leakage(cell, corner, build_dir):
    """{when condition: pW}: the dissipation with the clock stopped in each reached state
    (shtick.characterise.stopped), the mean over the states that share a condition."""
    b = FsmBench(cell, corner, build_dir, stopped=True)
    states = leakage_states(b.m)
    for n, (_w, vecs, final, lvl, _o) in enumerate(states):
        b.add_stopped(f"L {n}", vecs, final, lvl)
    conds = {}
    for tag, vals in b.run():
        when, _v, _f, _l, outs = states[int(tag[1])]
        w, _s, _ = b.stopped_levels(vals, f"leakage state {when}", outs)
        conds.setdefault(when, []).append(specs.leakage_pw(w, f"{cell.name} {when}"))
    return {w: sig(sum(v) / len(v)) for w, v in conds.items()}


# -- the whole cell ------------------------------------------------------------------------
def characterise_fsm(cell, corner, build_dir, jobs=1, limit_i=None):
    t0 = time.monotonic()
    m = StateMachine(cell)
    source = netlist_source(build_dir, cell.name)
    ok = works_at(cell, corner, build_dir, list(C.INDEX_SLEW_NS), jobs)
    lim = slew_limit_index(ok)
    if lim < REF_SLEW_I:
        raise RuntimeError(f"{cell.name} {corner.name}: works only up to slew index {lim}")
    ns_, nl = lim + 1, len(C.INDEX_LOAD_PF)
    res = {"cell": cell.name, "corner": corner.name, "library": corner.library,
           "vdd": corner.vdd, "temp": corner.temp, "kind": "fsm",
           "netlist": _label(source),
           "index_slew_ns": list(C.INDEX_SLEW_NS[:ns_]),
           "index_load_pf": list(C.INDEX_LOAD_PF),
           "toggles_at": {f"{s:g}": v for s, v in ok.items()}, "slew_limit_i": lim,
           "clock": m.clock, "edge": m.edge, "bits": m.bits,
           "functions": dict(m.functions),
           "next_state": {b: m.next_state(b) for b in m.bits},
           "arcs": [], "pins": {}, "leakage": {}, "constraints": []}
    # arcs and pin charges
    meta = {}
    adds = []
    for o in m.outputs:
        for i in range(ns_):
            for j in range(nl):
                def add(b, o=o, i=i, j=j):
                    meta[("K", o, i, j)] = add_arc(b, o, C.INDEX_SLEW_NS[i],
                                                   C.INDEX_LOAD_PF[j], f"K {o} {i} {j}")
                adds.append(add)

    def add_q(b):
        meta[("Q",)] = add_pin_charges(b)
    adds.append(add_q)
    rows = _split(cell, corner, build_dir, adds, jobs)
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    tabs = {o: {k: [[None] * nl for _ in range(ns_)] for k in keys} for o in m.outputs}
    vdd = corner.vdd
    for tag, vals in rows:
        if tag[0] == "K":
            o, i, j = tag[1], int(tag[2]), int(tag[3])
            ns, pred = meta[("K", o, i, j)]
            ev = arc_values(m, vals, ns, pred, vdd, f"{corner.name} CLK->{o} ({i},{j})")
            for key in keys:
                tabs[o][key][i][j] = sig(ev[key])
        else:
            ns, pred = meta[("Q",)]
            if not _samples_ok(m, vals, ns, vdd, pred):
                raise RuntimeError(f"{cell.name} {corner.name}: outputs moved while the "
                                   "data inputs did (clock idle)")
            q = vals[ns * len(m.outputs):]
            for n, p in enumerate(m.inputs + [m.clock]):
                rc, fc = abs(q[2 * n]) / vdd * 1e12, abs(q[2 * n + 1]) / vdd * 1e12
                res["pins"][p] = {"capacitance": sig((rc + fc) / 2),
                                  "fall_capacitance": sig(fc), "rise_capacitance": sig(rc)}
    for o in m.outputs:
        res["arcs"].append({"input": m.clock, "output": o, "kind": "clock", "edge": m.edge,
                            **tabs[o]})
    # constraints and pulse widths
    ref = REF_LOAD_I

    def nominal(o, d, slew_ns):
        i = C.INDEX_SLEW_NS.index(slew_ns)
        return tabs[o][f"cell_{d}"][i][ref] * 1e-9
    clock_i = tuple(min(j, lim) for j in CONSTRAINT_CLOCK_I)
    items = [constraint_item(cell, corner, chk, p, de, i, j, nominal)
             for p in m.inputs for chk in ("setup", "hold") for de in ("rise", "fall")
             for i in CONSTRAINT_DATA_I for j in clock_i]
    items += [pulse_item(cell, corner, lvl) for lvl in ("high", "low")]
    got = run_bisections(cell, corner, build_dir, items, jobs)
    res["min_pulse_width"] = {lvl: sig(got[f"width {lvl}"] * 1e9) for lvl in ("high", "low")}
    for p in m.inputs:
        for chk in ("setup", "hold"):
            t = {}
            for de in ("rise", "fall"):
                t[de] = [[sig(got[f"{chk} {p} {de} {i} {j}"] * 1e9) for j in clock_i]
                         for i in CONSTRAINT_DATA_I]
            res["constraints"].append({
                "input": p, "related": m.clock, "check": chk, "clock_edge": m.edge,
                "index_data_slew_ns": [C.INDEX_SLEW_NS[i] for i in CONSTRAINT_DATA_I],
                "index_clock_slew_ns": [C.INDEX_SLEW_NS[j] for j in clock_i],
                "rise": t["rise"], "fall": t["fall"]})
    res["leakage"] = leakage(cell, corner, build_dir)
    res["wall_s"] = round(time.monotonic() - t0, 2)
    return res


# -- checks of a written Liberty against fresh simulation (tests/test_div23_views.py) -------
def resim_check(lib_path, cell, corner, build_dir, tol=RESIM_TOL):
    """CLK -> every output re-simulated off-grid: rows (output, table, simulated,
    interpolated, relative error, ok)."""
    m = StateMachine(cell)
    return clock_resim_check(
        lib_path, cell.name, m.clock, m.outputs,
        lambda o, slew, load: arc_point(cell, corner, o, slew, load, build_dir), tol)


def slew_limit_check(lib_path, cell, corner, build_dir):
    """(the clock slew the Liberty claims, the cell follows its state machine at it)."""
    return claimed_slew_check(lib_path, cell.name, StateMachine(cell).clock,
                              lambda slews: works_at(cell, corner, build_dir, slews))
