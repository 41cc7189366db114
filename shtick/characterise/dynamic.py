"""Characterisation of the clocked dynamic cells (n/p domino gates) and the FCR switch.

What is measured, on the Magic-extracted netlist (parasitic C), per corner:

  clock arcs   CLK -> Y evaluate edge and precharge edge, over clock slew x load (7 x 7):
               the clock goes precharge -> evaluate -> precharge with the data inputs held
               at a firing vector; delay, transition, supply energy (internal power) and
               clock charge (pin capacitance), as the static benches do. Every point is
               simulated under every vector that fires the gate, and each table holds the
               worst (largest) of them at each point (worst_tables): a branch conducting
               alone is slower than several in parallel, and a precharge is slower with
               more internal nodes tied to the dynamic node, so no one vector is the worst
               everywhere;
  data arcs    X -> Y while the clock is in evaluate (the latch's transparent D -> Q arc),
               over data slew x load (7 x 7): the data input goes from rest to active with
               the other inputs at a sensitising side vector; at the reference point it
               returns to rest afterwards (its other edge's charge) and the output must
               hold. Every point under every side vector that sensitises the input (its
               path through the network differs with each), each table the worst of them;
  constraints  per data input, setup and hold to the closing clock edge (the end of
               evaluate), over data slew x clock slew, by bisection inside ngspice, at the
               side vector the data arcs show worst for the check (constraint_vector):
               setup = the least (closing edge 50 % - data 50 %) for which the output still
               completes its evaluate edge (reaches 90 % of its swing at the reference
               load) before the precharge takes it back; hold = the least (data 50 % -
               closing edge 50 %) for which next-cycle data, arriving after the close,
               leaves no glitch above 10 % of the swing on the output. Both are reported
               at the passing end of the final bracket (pessimistic by < the bracket),
               a value that was simulated and passed; a bisection that never passed or
               never failed is run again from a bracket whose ends are certain;
  pulse widths min_pulse_width of the evaluate phase (clock edge 50 % -> output at 90 %
               of its evaluate edge) and of the precharge phase (clock edge 50 % -> output
               back within 10 % and the dynamic node within 10 % of its precharge level), at
               the reference slew and load, the largest over the firing vectors;
  clock power  internal energy per clock edge when the gate does not fire (inputs at rest);
  leakage      operating point per clock x data state (every vector);
  node cap     small-signal capacitance of the dynamic-node pin (DN / DP) in precharge,
               which is what the FCR switch sees.

The FCR switch: pin capacitance of its gate (charge), of each end (small signal, switch off
and on) and leakage per gate state. It has no timing.

Two ngspice processes per cell and corner (a third only for re-run bisections): the first
measures arcs, power, capacitance and leakage; the second the constraints, whose bisection
brackets start from the data-arc delays of the first. Sources are rewritten with `alter`
between runs (no re-parse). Everything is echoed to results.txt with ngspice's 6
significant digits, so the numbers are the same on every run.
"""
import itertools
import math
import time
from pathlib import Path

from shtick.characterise import specs
from shtick.characterise import corners as C
from shtick.characterise.bench import Bench, parse_results
from shtick.characterise.netlist import canonical_netlist
from shtick.characterise.characterise import edge_values, sig
from shtick.views.domino import Domino, Switch, classify

# The reference point (slew index, load index) where pin capacitance, pulse widths and the
# constraint criteria are read: the library's CAP_POINT (mid slew, about four x1 inputs).
REF_SLEW_I, REF_LOAD_I = C.CAP_POINT
# Clock edges that are not the swept variable (the evaluate edge before a data arc, the
# opening edge of a constraint run): the library's mid-low slew.
FIXED_CLOCK_SLEW_NS = C.INDEX_SLEW_NS[2]
# Constraint tables: data slew (index_1) x clock slew (index_2), indices into INDEX_SLEW_NS:
# the ends of the slews a placed design should see (0.05 and 1.8 ns), 2 x 2 so that the
# bisections of every input fit the library's 2-core time budget.
CONSTRAINT_DATA_I = (1, 5)
CONSTRAINT_CLOCK_I = (1, 5)
# Constraint criteria, as fractions of the supply (see the module docstring).
SETUP_DONE = 0.9
HOLD_GLITCH = 0.1
# Bisection: stop when the bracket is below BISECT_RES_S or 1/BISECT_MAX_DIV of its start.
BISECT_RES_S = 2e-12
BISECT_MAX_DIV = 64
# Time steps: every input ramp is written as RAMP_SEGMENTS straight pieces, whose corners
# are breakpoints ngspice must step on (at most ramp / RAMP_SEGMENTS during an input edge),
# and the step is capped at a rough output edge (50 ps + 10 kohm x load) / TMAX_DIV
# elsewhere. Measured on n_and2 (98 arcs, tt) against a cap of ramp / 20 over the whole run
# (the row benches' rule, itself within 0.3 % of a reltol 1e-4 run): no delay or transition
# moved by more than 1 % (median 0.12 %), in 30 % of the run time.
RAMP_SEGMENTS = 5
TMAX_DIV = 10
# Settling after an output edge: R_SETTLE x load (+ 2 ns). The outputs are x1 inverters,
# about 6 kohm at tt (1.8 ns time constant into 0.3 pF): 40 kohm leaves them settled to
# well under the 1 % the parser demands, at ss too (the parser raises otherwise).
R_SETTLE = 4e4
T0 = 0.1e-9                  # s, first event of a run
DATA_SETTLE_S = 0.3e-9       # s, after the evaluate edge before the data edge of a data arc
AFTER_S = 1.5e-9             # s, observed after the last event of a constraint run
AC_F = 1e6                   # Hz, small-signal capacitance

HEADS = {"K": 4, "A": 5, "P": 3, "L": 2, "N": 3, "S": 4, "H": 4, "Q": 2}


def ramp_s(slew_ns):
    """0-100 % ramp (s) of a 20-80 % slew (ns)."""
    return slew_ns * 1e-9 * 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)


def _tmax(*ramps, load=0.0):
    """Step cap of a run (the ramps are bounded by their own breakpoints)."""
    return min(max((5e-11 + 1e4 * load) / TMAX_DIV, 1e-12), 1e-10)


class DynBench(Bench):
    """One deck of a dynamic cell: every input a PWL source that each run rewrites with
    `alter` (no re-parse between runs), the output loaded by a capacitor each run sets, and
    a zero-DC current source on the dynamic-node pin for the small-signal capacitance."""

    def __init__(self, cell, corner, build_dir=None):
        super().__init__(cell, corner, build_dir)
        self.kind = classify(cell)
        self.dom = Domino(cell) if self.kind == "domino" else None
        self.sw = Switch(cell) if self.kind == "switch" else None
        self.pins_in = list(self.logic.inputs)

    # -- deck ------------------------------------------------------------------------
    def header(self, netlist_name):
        lg, v = self.logic, self.vdd
        pins = {lg.vdd: "VDD", lg.vss: "VSS"}
        nodes = " ".join(pins.get(p, p) for p in self.cell.pins)
        out = [f"* shtick dynamic characterisation: {self.cell.name} at {self.corner.library}",
               f".lib {C.MODEL_LIB} {self.corner.section}",
               f".temp {self.corner.temp}",
               f".include {netlist_name}",
               f".param vdd={v}",
               f"XDUT {nodes} {self.cell.name}",
               "VVDD VDD 0 DC {vdd}",
               "VVSS VSS 0 DC 0"]
        # inputs: PWL sources whose points every run sets with `alter` (no re-parse)
        out += [f"V_{p} {p} 0 PWL(0 0 1 0)" for p in self.pins_in]
        if self.dom:
            d = self.dom
            out.append(f"CL_{d.output} {d.output} 0 1e-15")
            out.append(f"I_NODE 0 {d.node} DC 0 AC 1")
            # operating points start from the switch-level state: a dynamic node that only
            # the keeper holds has a second, false DC solution (node floating mid-rail with
            # the output inverter conducting), which Newton can otherwise land on
            out.insert(4, f".param ns_node={v * d.node_pre} ns_out={v * d.out_pre}")
            out.append(f".nodeset v({d.node})={{ns_node}} v({d.output})={{ns_out}}")
        if self.sw:
            # the switch's ends are driven (DC levels, AC probe) by sources
            params_sw = []
            for p in self.sw.ends:
                params_sw += [f"dc_{p}=0", f"ac_{p}=0"]
                out.append(f"V_{p} {p} 0 DC {{dc_{p}}} AC {{ac_{p}}}")
            out.insert(4, ".param " + " ".join(params_sw))
        return out

    def _pwl(self, level, edges):
        """PWL points of one input: start at `level`, then each (t50 s, ramp s, new 0/1)
        edge as RAMP_SEGMENTS straight pieces (their corners are breakpoints)."""
        v = self.vdd
        pts, lvl = [(0.0, v * level)], level
        for t50, r, new in edges:
            t = t50 - r / 2
            pts += [(t + r * m / RAMP_SEGMENTS, v * (lvl + (new - lvl) * m / RAMP_SEGMENTS))
                    for m in range(RAMP_SEGMENTS + 1)]
            lvl = new
        return pts

    def apply(self, levels, edges=None, cl=None):
        """Set every input's waveform (`levels` {pin: initial 0/1}, `edges` {pin: [(t50 s,
        ramp s, new 0/1)]}) and the output load (F) for the next analysis."""
        edges = edges or {}
        for p in self.pins_in:
            pts = self._pwl(levels[p], edges.get(p, []))
            self.lines.append(f"alter @V_{p}[pwl] = [ "
                              + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + " ]")
        if cl is not None:
            self.lines.append(f"alter CL_{self.dom.output} = {cl:.6g}")

    def _meas_edge(self, name, trig, tedge, targ, oedge, frac, tfrac=0.5, targ_k=1):
        v = self.vdd
        return (f"meas tran {name} trig v({trig}) val={v * tfrac:.6g} {tedge}=1 "
                f"targ v({targ}) val={v * frac:.6g} {oedge}={targ_k}")

    def _slew(self, name, out, oedge):
        lo, hi = self.vdd * C.SLEW_LO_PCT / 100, self.vdd * C.SLEW_HI_PCT / 100
        s0, s1 = (lo, hi) if oedge == "rise" else (hi, lo)
        return (f"meas tran {name} trig v({out}) val={s0:.6g} {oedge}=1 "
                f"targ v({out}) val={s1:.6g} {oedge}=1")

    # -- domino measurements -----------------------------------------------------------
    def add_clock_arc(self, i, j, inputs, tag="K", widths=False, at=None, vector=0):
        """Clock precharge -> evaluate (T1) -> precharge (T2), data held at `inputs`:
        two output edges (firing inputs, `vector` the index of `inputs` among the firing
        vectors, echoed in the tag) or none (inputs at rest, tag P). The point is table
        index (i, j), or `at` = (slew ns, load pF) off the grid."""
        d = self.dom
        slew, load = at or (C.INDEX_SLEW_NS[i], C.INDEX_LOAD_PF[j])
        ramp, cl = ramp_s(slew), load * 1e-12
        half = ramp + 2e-9 + R_SETTLE * cl
        t1 = 0.2e-9
        t2 = t1 + half
        stop = t2 + half
        clk = d.clock
        levels = {clk: d.clk_pre, **inputs}
        edges = {clk: [(t1 + ramp / 2, ramp, d.clk_eval), (t2 + ramp / 2, ramp, d.clk_pre)]}
        self.apply(levels, edges, cl)
        k = len(self.lines)
        m = [f"tran {_tmax(ramp, load=cl) / 4:.4g} {stop:.6g} 0 {_tmax(ramp, load=cl):.4g}"]
        names = []
        fe = d.fired_edge()
        for n, (iedge, oedge, a, b) in enumerate(((d.eval_edge(), fe, 0, t2),
                                                  (d.close_edge(), _other(fe), t2, stop)), 1):
            if tag == "K":
                m += [self._meas_edge(f"d{n}_{k}", clk, iedge, d.output, oedge, 0.5),
                      self._slew(f"s{n}_{k}", d.output, oedge)]
            m += [f"meas tran e{n}_{k} integ i(VVDD) from={a:.6g} to={b:.6g}",
                  f"meas tran q{n}_{k} integ i(V_{clk}) from={a:.6g} to={b:.6g}",
                  f"meas tran v{n}_{k} find v({d.output}) at={b - 1e-12:.6g}"]
            names += [f"{x}{n}_{k}" for x in ("dseqv" if tag == "K" else "eqv")]
        if widths:
            # evaluate: clock 50 % -> output at 90 % of its swing; precharge: clock 50 % ->
            # output within 10 % of its precharge level and node within 10 % of its own
            pre_y = d.out_pre
            m += [self._meas_edge(f"we_{k}", clk, d.eval_edge(), d.output, fe,
                                  0.9 if fe == "rise" else 0.1),
                  self._meas_edge(f"wy_{k}", clk, d.close_edge(), d.output, _other(fe),
                                  0.9 if pre_y else 0.1),
                  self._meas_edge(f"wn_{k}", clk, d.close_edge(), d.node,
                                  "rise" if d.node_pre else "fall",
                                  0.9 if d.node_pre else 0.1)]
            names += [f"we_{k}", f"wy_{k}", f"wn_{k}"]
        self.lines += m
        self._echo(f"{tag} {i} {j} {vector}" if tag == "K" else f"{tag} {i} 0", names)

    def add_data_arc(self, inp, side, i, j, vector=0):
        """Evaluate edge first (fixed slew), then `inp` rest -> active, the others at the
        sensitising side vector `side` (index `vector` among Domino.side_vectors(inp),
        echoed in the tag): the output fires. At the reference point only, `inp` then
        returns to rest (its other edge's charge; the output must hold)."""
        d = self.dom
        slew, load = C.INDEX_SLEW_NS[i], C.INDEX_LOAD_PF[j]
        ramp, cl = ramp_s(slew), load * 1e-12
        rclk = ramp_s(FIXED_CLOCK_SLEW_NS)
        t1 = T0 + rclk + DATA_SETTLE_S
        half = ramp + 2e-9 + R_SETTLE * cl
        t2 = t1 + half
        back = (i, j) == (REF_SLEW_I, REF_LOAD_I)
        stop = t2 + ramp + 0.5e-9 if back else t2 + 1e-12
        levels = {d.clock: d.clk_pre, inp: d.inactive, **side}
        edges = {d.clock: [(T0 + rclk / 2, rclk, d.clk_eval)],
                 inp: [(t1 + ramp / 2, ramp, d.active)]
                 + ([(t2 + ramp / 2, ramp, d.inactive)] if back else [])}
        self.apply(levels, edges, cl)
        k = len(self.lines)
        fe = d.fired_edge()
        iedge = "rise" if d.active else "fall"
        tm = _tmax(ramp, rclk, load=cl)
        self.lines += [
            f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}",
            self._meas_edge(f"d_{k}", inp, iedge, d.output, fe, 0.5),
            self._slew(f"s_{k}", d.output, fe),
            f"meas tran e_{k} integ i(VVDD) from={t1:.6g} to={t2:.6g}",
            f"meas tran q_{k} integ i(V_{inp}) from={t1:.6g} to={t2:.6g}",
            f"meas tran v_{k} find v({d.output}) at={t2 - 1e-12:.6g}"]
        names = ["d", "s", "e", "q", "v"]
        if back:
            self.lines += [
                f"meas tran q2_{k} integ i(V_{inp}) from={t2:.6g} to={stop:.6g}",
                f"meas tran v2_{k} find v({d.output}) at={stop - 1e-12:.6g}"]
            names += ["q2", "v2"]
        self._echo(f"A {inp} {i} {j} {vector}", [f"{x}_{k}" for x in names])

    def add_node_cap(self):
        """Small-signal capacitance of the dynamic-node pin in precharge (inputs at rest)."""
        d = self.dom
        self.apply({d.clock: d.clk_pre, **d.rest_vector()})
        k = len(self.lines)
        self.lines += [f"ac lin 1 {AC_F:g} {AC_F:g}",
                       f"let cn_{k} = imag(1/v({d.node}))/(2*pi*{AC_F:g})"]
        self._echo(f"N {d.node} pre", [f"cn_{k}"])

    def add_leakage_states(self):
        """Operating point per (clock, data) vector, like the static benches' leakage."""
        ins = self.pins_in
        d = self.dom
        for bits in itertools.product((0, 1), repeat=len(ins)):
            vec = dict(zip(ins, bits))
            net = d._settle(vec[d.clock], {p: vec[p] for p in d.inputs}) if d else {}
            seed = {f"ns_{k}": self.vdd * net[n] for k, n in
                    (("node", d.node), ("out", d.output))} if d else {}
            if seed:
                self._set(**seed)           # alterparam + reset: sources back to the deck's
            self.apply(vec)
            self._op_power(zip(ins, bits), "L " + "".join(map(str, bits)))

    # -- constraints (bisection inside ngspice) ----------------------------------------
    def add_constraint(self, check, inp, i, j, est_s, wide=False, side=None):
        """Setup ('S') or hold ('H') of `inp` to the closing clock edge at data slew index
        i and clock slew index j, the other inputs at the side vector `side` (default: the
        first of Domino.side_vectors(inp)); est_s is the data arc's 50 % delay + transition
        at this data slew and the reference load under that side vector (it only sizes the
        starting bracket).

        The starting bracket is tight (half the ramps) unless `wide`, where its ends are
        certain by construction: for setup, data starting after the clock has closed
        fails and data done est_s before the clock starts to close passes; for hold the
        mirror. A tight bracket that did not hold the boundary shows in the pass/fail
        counts and is run again wide."""
        d = self.dom
        rd, rc = ramp_s(C.INDEX_SLEW_NS[i]), ramp_s(C.INDEX_SLEW_NS[j])
        rclk = ramp_s(FIXED_CLOCK_SLEW_NS)
        cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
        edge = rc / 2 + rd / 2 + 0.05e-9
        if check == "S":      # x = close - data: small x fails (too late to evaluate)
            fail, good = (-(rc / 2 + rd / 2) if wide else 0.0), est_s + edge
            earliest = good                  # data 50 % at tc - x
        else:                 # x = data - close: small x fails (new data evaluates)
            fail, good = -(est_s + edge) if wide else -est_s, \
                edge if wide else rc / 2 + 0.05e-9
            earliest = -fail                 # data 50 % at tc + x
        tc = T0 + rclk + 0.1e-9 + rd / 2 + earliest
        # setup: the output peaks before the precharge has pulled it back; hold: a glitch
        # shows within the data arc's own time (est_s) after the latest data edge
        stop = tc + rc / 2 + rd / 2 + AFTER_S + ((good + est_s) if check == "H" else 0)
        side = d.side_vectors(inp)[0] if side is None else side
        levels = {d.clock: d.clk_pre, inp: d.inactive, **side}
        edges = {d.clock: [(T0 + rclk / 2, rclk, d.clk_eval), (tc, rc, d.clk_pre)]}
        self.apply(levels, edges, cl)           # the data edge is set per trial
        k = len(self.lines)
        v = self.vdd
        fe = d.fired_edge()
        # pass tests on the output's extreme over the run
        if check == "S":
            meas, ok = ("max", f"> {SETUP_DONE * v:.6g}") if fe == "rise" else \
                ("min", f"< {(1 - SETUP_DONE) * v:.6g}")
        else:
            meas, ok = ("max", f"< {HOLD_GLITCH * v:.6g}") if fe == "rise" else \
                ("min", f"> {(1 - HOLD_GLITCH) * v:.6g}")
        sign = "-" if check == "S" else "+"
        base = tc - rd / 2
        width = good - fail
        steps = max(1, math.ceil(math.log2(width / max(BISECT_RES_S,
                                                        width / BISECT_MAX_DIV))))
        tm = _tmax(rd, rc, rclk, load=cl)
        lo, hi, x, m = (f"{n}_{k}" for n in ("lo", "hi", "x", "m"))

        # the data source: at rest until ta (the ramp's start), then RAMP_SEGMENTS pieces
        v0, v1 = v * d.inactive, v * d.active
        corners = [(f"tb{n}_{k}", rd * n / RAMP_SEGMENTS, v0 + (v1 - v0) * n / RAMP_SEGMENTS)
                   for n in range(RAMP_SEGMENTS + 1)]
        source = (f"alter @V_{inp}[pwl] = [ 0 {v0:.6g} "
                  + " ".join(f"$&{name} {lvl:.6g}" for name, _, lvl in corners) + " ]")

        def trial(value_expr, on_pass, on_fail):
            return [f"let {x} = {value_expr}",
                    f"let ta_{k} = {base:.6g} {sign} {x}",
                    *[f"let {name} = ta_{k} + {dt:.6g}" for name, dt, _ in corners],
                    source,
                    f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}",
                    f"meas tran {m} {meas} v({d.output}) from={T0:.6g} to={stop:.6g}",
                    # (ngspice skips a branch that is followed by an empty one)
                    f"if {m} {ok}", *(on_pass or [f"let nop_{k} = 0"]), "else",
                    *(on_fail or [f"let nop_{k} = 0"]), "end",
                    "destroy all", "setplot const"]
        # the ends are not simulated: the passing end reported must be one that passed
        # (okg counts passes, okf failures; both must be > 0, or the bracket was wrong)
        self.lines += ["setplot const", f"let {lo} = {fail:.6g}", f"let {hi} = {good:.6g}",
                       f"let okg_{k} = 0", f"let okf_{k} = 0"]
        self.lines.append(f"repeat {steps}")
        self.lines += trial(f"({lo} + {hi}) / 2", [f"let {hi} = {x}", f"let okg_{k} = okg_{k} + 1"],
                            [f"let {lo} = {x}", f"let okf_{k} = okf_{k} + 1"])
        self.lines.append("end")
        self.lines.append(f'echo "{check} {inp} {i} {j} $&{lo} $&{hi} $&okg_{k} $&okf_{k}"'
                          " >> results.txt")

    # -- the switch ----------------------------------------------------------------------
    def add_switch(self):
        sw, v = self.sw, self.vdd
        g = sw.gate
        a, b = sw.ends
        # gate charge at the reference slew, ends held at the n-type and p-type precharge
        # levels (VDD, 0)
        i = REF_SLEW_I
        ramp = ramp_s(C.INDEX_SLEW_NS[i])
        t1, half = 0.2e-9, ramp + 2e-9
        t2, stop = t1 + half, t1 + 2 * half
        self._set(**{f"dc_{a}": v, f"dc_{b}": 0.0})
        self.apply({g: 0}, {g: [(t1 + ramp / 2, ramp, 1), (t2 + ramp / 2, ramp, 0)]})
        k = len(self.lines)
        self.lines += [f"tran {_tmax(ramp) / 4:.4g} {stop:.6g} 0 {_tmax(ramp):.4g}",
                       f"meas tran q1_{k} integ i(V_{g}) from=0 to={t2:.6g}",
                       f"meas tran q2_{k} integ i(V_{g}) from={t2:.6g} to={stop:.6g}"]
        self._echo(f"Q {g}", [f"q1_{k}", f"q2_{k}"])
        # end capacitances, switch off (gate 0) and on (gate 1), ends at VDD/2
        for gl in (0, 1):
            for p in (a, b):
                self._set(**{f"dc_{a}": v / 2, f"dc_{b}": v / 2, f"ac_{a}": 0.0,
                             f"ac_{b}": 0.0, f"ac_{p}": 1.0})
                self.apply({g: gl})
                k = len(self.lines)
                self.lines += [f"ac lin 1 {AC_F:g} {AC_F:g}",
                               f"let cn_{k} = -imag(i(V_{p}))/(2*pi*{AC_F:g})"]
                self._echo(f"N {p} {'on' if gl else 'off'}", [f"cn_{k}"])
        # leakage: gate low with the ends at (VDD, 0), gate high with both at VDD/2
        for gl, (va, vb) in ((0, (v, 0.0)), (1, (v / 2, v / 2))):
            self._set(**{f"dc_{a}": va, f"dc_{b}": vb, f"ac_{a}": 0.0, f"ac_{b}": 0.0})
            self.apply({g: gl})
            k = len(self.lines)
            terms = [f"i(VVDD)*{v}", f"i(V_{g})*{v * gl}", f"i(V_{a})*{va}",
                     f"i(V_{b})*{vb}"]
            self.lines += ["op", f"let lk_{k} = -({' + '.join(terms)})"]
            self._echo(f"L {gl}", [f"lk_{k}"])

    def netlist(self, work):
        """The extracted netlist in a canonical form (canonical_netlist): Magic's order of
        cards and terminals changes from one extraction of the same GDS to the next, and
        ngspice's sums then differ in the last digits, so the Liberty would not be the same
        on every run."""
        path = super().netlist(work)
        return canonical_netlist(path)

    def parse(self, text):
        return parse_results(text, self.cell.name, HEADS)


def _other(edge):
    return "fall" if edge == "rise" else "rise"


def _bits(pins, vec):
    """A (partial) data vector in pin order: {'CN': 1, 'AN': 0} -> 'AN=0 CN=1'."""
    return " ".join(f"{p}={vec[p]}" for p in pins if p in vec)


# -- worst case over vectors -------------------------------------------------------------
def worst(values):
    """The worst case of one table entry over the vectors that exercise its arc: the
    largest value. A Liberty delay or transition is read as the arc's largest (its worst
    sensitising state); for energy, charge and pulse width the largest is the pessimistic
    figure too."""
    return max(values)


def worst_tables(tables, skip_none=False):
    """Point by point worst() of same-shaped 2-D tables, one per vector. `skip_none`: for a
    table filled at some points only (None elsewhere, e.g. the return-to-rest charge, at the
    reference point), a point stays None where no vector has a value."""
    out = []
    for i, row in enumerate(tables[0]):
        out.append([])
        for j in range(len(row)):
            vals = [t[i][j] for t in tables]
            if skip_none:
                vals = [v for v in vals if v is not None]
                if not vals:
                    out[-1].append(None)
                    continue
            out[-1].append(worst(vals))
    return out


def constraint_vector(check, arcs):
    """Index of the side vector a setup ('S') or hold ('H') point is bisected at, from its
    input's data arc under each side vector at the point's data slew and the reference load,
    `arcs` [(50 % delay, transition)]: setup at the slowest evaluation (largest delay +
    transition: the data must arrive earliest), hold at the fastest (least delay: next-cycle
    data reaches the output soonest). The first such vector on a tie."""
    n = range(len(arcs))
    if check == "S":
        return max(n, key=lambda k: arcs[k][0] + arcs[k][1])
    return min(n, key=lambda k: arcs[k][0])


# -- one cell --------------------------------------------------------------------------
def _grid():
    return len(C.INDEX_SLEW_NS), len(C.INDEX_LOAD_PF)


def first_bench(cell, corner, build_dir=None):
    """The first process of a domino gate's characterisation, written and not run: (bench,
    firing vectors, {input: side vectors}). Every table point of a clock arc is simulated
    under every vector that fires the gate, every point of a data arc under every side
    vector that sensitises its input; the precharge-only points (inputs at rest), the node
    capacitance and the leakage states once."""
    b = DynBench(cell, corner, build_dir)
    d = b.dom
    ns, nl = _grid()
    fires = d.fire_vectors()
    sides = {p: d.side_vectors(p) for p in d.inputs}
    for n, vec in enumerate(fires):
        for i in range(ns):
            for j in range(nl):
                b.add_clock_arc(i, j, vec, widths=(i, j) == (REF_SLEW_I, REF_LOAD_I),
                                vector=n)
    for i in range(ns):
        b.add_clock_arc(i, REF_LOAD_I, d.rest_vector(), tag="P")
    for p in d.inputs:
        for n, side in enumerate(sides[p]):
            for i in range(ns):
                for j in range(nl):
                    b.add_data_arc(p, side, i, j, vector=n)
    b.add_node_cap()
    b.add_leakage_states()
    return b, fires, sides


def characterise_domino(cell, corner, build_dir):
    t0 = time.monotonic()
    d = Domino(cell)
    ns, nl = _grid()
    res = {"cell": cell.name, "corner": corner.name, "library": corner.library,
           "vdd": corner.vdd, "temp": corner.temp, "kind": "domino",
           "index_slew_ns": list(C.INDEX_SLEW_NS), "index_load_pf": list(C.INDEX_LOAD_PF),
           "clock": d.clock, "node": d.node, "output": d.output,
           "ntype": d.ntype, "fire": d.fire_function(),
           "arcs": [], "pins": {}, "leakage": {}, "constraints": []}
    b, fires, sides = first_bench(cell, corner, build_dir)
    res["vectors"] = {"fire": [_bits(d.inputs, v) for v in fires],
                      "side": {p: [_bits(d.inputs, v) for v in sides[p]] for p in d.inputs}}
    rows = b.run()

    fe = d.fired_edge()
    pe = _other(fe)
    vdd = corner.vdd

    def tables(keys):
        return {k: [[None] * nl for _ in range(ns)] for k in keys}
    # per vector first, reduced to the worst below
    clock_v = [tables(("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                       "rise_power", "fall_power", "q_rise", "q_fall")) for _ in fires]
    data_v = {p: [tables(("delay", "transition", "power", "q1", "q2")) for _ in sides[p]]
              for p in d.inputs}
    widths_v = []
    clock_power = {"rise_power": [None] * ns, "fall_power": [None] * ns}
    for tag, vals in rows:
        if tag[0] == "K":
            i, j, n = int(tag[1]), int(tag[2]), int(tag[3])
            load = C.INDEX_LOAD_PF[j]
            try:
                ev = edge_values(vdd, fe, load, vals[:10])
            except RuntimeError as e:
                raise RuntimeError(f"{cell.name} {corner.name} clock arc ({i},{j}) at "
                                   f"{_bits(d.inputs, fires[n])}: {e}") from None
            for key, val in ev.items():
                clock_v[n][key][i][j] = sig(val)
            if len(vals) > 10:
                we, wy, wn = vals[10:13]
                widths_v.append((sig(we * 1e9), sig(max(wy, wn) * 1e9)))
        elif tag[0] == "P":
            i = int(tag[1])
            e1, _q1, v1, e2, _q2, v2 = vals
            if abs(v1 - vdd * d.out_pre) > 0.1 * vdd or abs(v2 - vdd * d.out_pre) > 0.1 * vdd:
                raise RuntimeError(f"{cell.name} {corner.name}: the output moved without "
                                   f"firing ({v1:.3g} V, {v2:.3g} V)")
            # clock edge -> energy (pJ): half 1 is the evaluate edge, half 2 the close
            by_edge = {d.eval_edge(): -e1 * vdd, d.close_edge(): -e2 * vdd}
            clock_power["rise_power"][i] = sig(by_edge["rise"] * 1e12)
            clock_power["fall_power"][i] = sig(by_edge["fall"] * 1e12)
        elif tag[0] == "A":
            p, i, j, n = tag[1], int(tag[2]), int(tag[3]), int(tag[4])
            dl, sl, e, q, v1 = vals[:5]
            q2, v2 = vals[5:] or (None, v1)
            load = C.INDEX_LOAD_PF[j]
            want = vdd * d.out_fired
            for lvl, when in ((v1, "after firing"), (v2, "after its input returned")):
                if abs(lvl - want) > 0.01 * vdd:
                    raise RuntimeError(f"{cell.name} {corner.name} data arc {p} ({i},{j}) "
                                       f"at {_bits(d.inputs, sides[p][n])}: output "
                                       f"{lvl:.4g} V {when}")
            energy = -e * vdd - (load * 1e-12 * vdd ** 2 if fe == "rise" else 0.0)
            t = data_v[p][n]
            t["delay"][i][j] = sig(dl * 1e9)
            t["transition"][i][j] = sig(sl * 1e9)
            t["power"][i][j] = sig(energy * 1e12)
            t["q1"][i][j] = sig(abs(q) * 1e12)
            if q2 is not None:
                t["q2"][i][j] = sig(abs(q2) * 1e12)
        elif tag[0] == "N":
            res["node_cap_pf"] = sig(vals[0] * 1e12)
        elif tag[0] == "L":
            res["leakage"][tag[1]] = sig(specs.leakage_pw(vals[0], f"{cell.name} {tag}"))
    ri, rj = REF_SLEW_I, REF_LOAD_I
    # every table the worst over its vectors, point by point
    clock_t = {k: worst_tables([t[k] for t in clock_v]) for k in clock_v[0]}
    data_t = {p: {k: worst_tables([t[k] for t in data_v[p]], skip_none=k == "q2")
                  for k in data_v[p][0]} for p in d.inputs}
    res["min_pulse_width"] = {"evaluate": worst(w[0] for w in widths_v),
                              "precharge": worst(w[1] for w in widths_v)}
    # the clock arcs: evaluate (fired edge) and precharge (other edge)
    for kind, edge in (("evaluate", fe), ("precharge", pe)):
        res["arcs"].append({"input": d.clock, "output": d.output, "kind": kind, "edge": edge,
                            f"cell_{edge}": clock_t[f"cell_{edge}"],
                            f"{edge}_transition": clock_t[f"{edge}_transition"],
                            f"{edge}_power": clock_t[f"{edge}_power"]})
    rc, fc = clock_t["q_rise"][ri][rj] / vdd, clock_t["q_fall"][ri][rj] / vdd
    res["pins"][d.clock] = {"rise_capacitance": sig(rc), "fall_capacitance": sig(fc),
                            "capacitance": sig((rc + fc) / 2)}
    res["clock_power"] = clock_power
    for p in d.inputs:
        t = data_t[p]
        res["arcs"].append({"input": p, "output": d.output, "kind": "data", "edge": fe,
                            f"cell_{fe}": t["delay"], f"{fe}_transition": t["transition"],
                            f"{fe}_power": t["power"]})
        # charge of the data pin's active edge and of its return to rest
        act, back = ("rise", "fall") if d.active else ("fall", "rise")
        c_act, c_back = t["q1"][ri][rj] / vdd, t["q2"][ri][rj] / vdd
        res["pins"][p] = {f"{act}_capacitance": sig(c_act),
                          f"{back}_capacitance": sig(c_back),
                          "capacitance": sig((c_act + c_back) / 2)}
        res["pins"][p] = dict(sorted(res["pins"][p].items()))
    res["first_wall_s"] = round(time.monotonic() - t0, 2)

    # second process: the constraints, brackets sized by the data arcs; a third, with wide
    # brackets, for any point whose tight bracket missed the boundary. Each point is
    # bisected at one side vector of its input, the worst for its check by the data arcs
    # just measured (constraint_vector)
    def side_at(check, p, i):
        n = constraint_vector(check, [(t["delay"][i][rj], t["transition"][i][rj])
                                      for t in data_v[p]])
        t = data_v[p][n]
        return sides[p][n], (t["delay"][i][rj] + t["transition"][i][rj]) * 1e-9
    todo = [(check, p, i, j) for p in d.inputs for i in CONSTRAINT_DATA_I
            for j in CONSTRAINT_CLOCK_I for check in ("S", "H")]
    tables = {}
    for wide in (False, True):
        b2 = DynBench(cell, corner, build_dir)
        for check, p, i, j in todo:
            side, est = side_at(check, p, i)
            b2.add_constraint(check, p, i, j, est, wide=wide, side=side)
        missed = []
        for tag, vals in b2.run() if todo else []:
            check, p, i, j = tag[0], tag[1], int(tag[2]), int(tag[3])
            lo, hi, okg, okf = vals
            if okg < 1 or okf < 1:
                if wide:
                    raise RuntimeError(
                        f"{cell.name} {corner.name} {'setup' if check == 'S' else 'hold'} "
                        f"{p} ({i},{j}): the bisection never "
                        f"{'passed' if okg < 1 else 'failed'} from a wide bracket")
                missed.append((check, p, i, j))
                continue
            tab = tables.setdefault((check, p), [[None] * len(CONSTRAINT_CLOCK_I)
                                                 for _ in CONSTRAINT_DATA_I])
            tab[CONSTRAINT_DATA_I.index(i)][CONSTRAINT_CLOCK_I.index(j)] = sig(hi * 1e9)
        if not wide:
            res["constraint_reruns"] = len(missed)     # points run again wide
        todo = missed
    for p in d.inputs:
        for check, name in (("S", "setup"), ("H", "hold")):
            res["constraints"].append({
                "input": p, "related": d.clock, "check": name,
                "clock_edge": d.close_edge(), "data_edge": "rise" if d.active else "fall",
                "index_data_slew_ns": [C.INDEX_SLEW_NS[i] for i in CONSTRAINT_DATA_I],
                "index_clock_slew_ns": [C.INDEX_SLEW_NS[j] for j in CONSTRAINT_CLOCK_I],
                "values": tables[(check, p)]})
    res["wall_s"] = round(time.monotonic() - t0, 2)
    return res


def characterise_switch(cell, corner, build_dir):
    t0 = time.monotonic()
    b = DynBench(cell, corner, build_dir)
    sw = b.sw
    b.add_switch()
    rows = b.run()
    vdd = corner.vdd
    res = {"cell": cell.name, "corner": corner.name, "library": corner.library,
           "vdd": corner.vdd, "temp": corner.temp, "kind": "switch", "gate": sw.gate,
           "ends": list(sw.ends), "arcs": [], "pins": {}, "leakage": {}, "end_cap_pf": {}}
    for tag, vals in rows:
        if tag[0] == "Q":
            rc, fc = abs(vals[0]) / vdd * 1e12, abs(vals[1]) / vdd * 1e12
            res["pins"][sw.gate] = {"capacitance": sig((rc + fc) / 2),
                                    "fall_capacitance": sig(fc), "rise_capacitance": sig(rc)}
        elif tag[0] == "N":
            res["end_cap_pf"].setdefault(tag[1], {})[tag[2]] = sig(vals[0] * 1e12)
        elif tag[0] == "L":
            res["leakage"][tag[1]] = sig(specs.leakage_pw(vals[0], f"{cell.name} {tag}"))
    for p in sw.ends:
        c = res["end_cap_pf"][p]
        res["pins"][p] = {"capacitance": c["off"]}
    res["wall_s"] = round(time.monotonic() - t0, 2)
    return res


def characterise(cell, corner, build_dir):
    """The result dict of a dynamic cell or the switch (see the module docstring)."""
    kind = classify(cell)
    if kind == "flop":
        from shtick.characterise.flop import characterise_flop
        return characterise_flop(cell, corner, build_dir)
    if kind == "domino":
        return characterise_domino(cell, corner, build_dir)
    if kind == "switch":
        return characterise_switch(cell, corner, build_dir)
    if kind == "fsm":
        from shtick.characterise import fsm
        return fsm.characterise_fsm(cell, corner, build_dir, fsm.JOBS)
    raise ValueError(f"{cell.name} is not a dynamic cell or a switch")


# -- fresh runs off the grid (checks and reports) ----------------------------------------
def clock_arc_vectors(cell, corner, slew_ns, load_pf, build_dir, vectors=None):
    """Evaluate and precharge clock arcs of a domino cell at one (slew, load) point, once
    per data vector (every vector that fires the gate unless `vectors` is given), in one
    ngspice process: [(vector, {cell_rise: ns, cell_fall: ns, rise_transition: ns,
    fall_transition: ns, ...})]."""
    b = DynBench(cell, corner, build_dir)
    d = b.dom
    vectors = d.fire_vectors() if vectors is None else [dict(v) for v in vectors]
    for n, vec in enumerate(vectors):
        if set(vec) != set(d.inputs) or not d.fires(vec):
            raise ValueError(f"{cell.name}: {vec} is not a vector of {d.inputs} that fires "
                             "the gate")
        b.add_clock_arc(0, 0, vec, at=(slew_ns, load_pf), vector=n)
    rows = b.run()
    return [(vec, edge_values(corner.vdd, d.fired_edge(), load_pf, vals[:10]))
            for vec, (_tag, vals) in zip(vectors, rows)]


def clock_arc_values(cell, corner, slew_ns, load_pf, build_dir):
    """The clock arcs of a domino cell at one (slew, load) point, each figure the worst
    over every vector that fires the gate (what its tables hold): {cell_rise: ns, ...}."""
    sims = [v for _vec, v in clock_arc_vectors(cell, corner, slew_ns, load_pf, build_dir)]
    return {k: worst(s[k] for s in sims) for k in sims[0]}


# -- the check of a written Liberty against fresh simulation (tests/test_dynamic_function.py)
def domino_resim_values(cell, corner, build_dir):
    """The simulation of domino_resim_check: (slew ns, load pF, [(vector, values)]) at the
    off-grid point the static cells use (checks.off_grid_point), one entry per vector that
    fires the gate, every one of them simulated (the check's own choice, whatever vectors
    the characterisation used)."""
    from shtick.characterise.checks import off_grid_point
    slew, load = off_grid_point()
    return slew, load, clock_arc_vectors(cell, corner, slew, load, build_dir)


def domino_resim_rows(lib, cell, resim, tol=None):
    """A parsed Liberty's clock -> output tables of a domino cell (the evaluate and the
    precharge arc, each table the Liberty holds) against a domino_resim_values() result:
    the table interpolated at the point must lie within `tol` (RESIM_TOL) of the worst
    (largest) simulated value over the firing vectors, so a table written from a faster
    vector fails. Rows (timing_type, table, simulated worst, interpolated, relative error,
    ok)."""
    from shtick.characterise.checks import RESIM_TOL, TIMING, bilinear, table_arrays
    tol = RESIM_TOL if tol is None else tol
    d = Domino(cell)
    slew, load, sims = resim
    rows = []
    out = lib.get_group("cell", cell.name).get_group("pin", d.output)
    for t in out.get_groups("timing"):
        if str(t["related_pin"]).strip('"') != d.clock:
            continue
        for name in TIMING:
            if not t.get_groups(name):
                continue
            sim = worst(v[name] for _vec, v in sims)
            interp = bilinear(*table_arrays(lib, t.get_group(name)), slew, load)
            err = abs(interp - sim) / abs(sim)
            rows.append((str(t["timing_type"]).strip('"'), name, sim, interp, err,
                         err <= tol))
    return rows


def domino_resim_check(lib, cell, corner, build_dir, tol=None):
    """The evaluate and precharge clock arcs of a domino cell re-simulated off-grid, under
    every vector that fires it, against a parsed Liberty's tables: rows as
    domino_resim_rows."""
    return domino_resim_rows(lib, cell, domino_resim_values(cell, corner, build_dir), tol)
