"""Leakage of a clocked cell that keeps its state on dynamic nodes (the TSPC flip-flops, the
divide-by-2, the 2/3 divider cell): the power the cell dissipates with its clock stopped in
that state.

Such a cell has no DC operating point that is its state: a node that holds charge has no
conducting path to a rail, so DC puts it where its leakages balance. Holding each such node
at its switch-level value with a source instead fights the cell wherever two of them are
joined by a conducting transistor and the state gives them different values (charge
sharing: a third stage's output and the node below its evaluate device once the clock has
fallen), a transistor's whole current, about a milliwatt. Here the state is reached as the
cell reaches it, and nothing is held against it:

  * a transient on the cell's netlist (the Magic-extracted one when the build holds it, as
    every other bench), every output loaded by LOAD_F: the clock runs at PERIOD_S from its
    idle level through one active edge per data vector of the sequence that leads to the
    state (at least RUN_EDGES, so that every node has the levels of a running cell; each
    vector applied DATA_AFTER_S after the idle edge). After the last active edge the clock
    stays at the active level or returns once to the idle one, as the state says, and the
    state's data vector is applied FINAL_AFTER_S after that last clock edge, once every
    node the edge moved has settled. The callers lead into the state with its own data
    vector where the cell allows it, so that the data do not move at the last edge (a cell
    whose inputs stay put when its clock stops). Where they must move, sooner is a race
    with the edge's own transition that the figure follows: tspc_div23 with the clock
    high, P falling from 1 and MODIN rising (CLK&!P&MODIN&!CLKOUT&!MODOUT) dissipates
    170, 134 and 129 pW at tt with the data moved 0.05, 0.15 and 0.3 ns after the edge,
    and 61.9 pW from 0.5 ns to 2 ns after it (ss: 637 to 557 pW up to 0.5 ns, 489 to 490
    from 0.8 ns; ff: 209 and 167 pW, then 92.7 from 0.3 ns);
  * the clock and the data then stay where they are for HOLD_S. Every node moves only as
    the cell's own devices move it: a node that holds charge drifts off its rail, and the
    stage it drives may conduct part way. A node may also start off its rail: in
    tspc_div23 with the clock high and MODOUT high, the floating precharged node of the
    C flip-flop's second stage is coupled about 0.5 V down as its third stage's output falls
    at the edge, and that stage's PMOS then conducts against the NMOS holding the output
    low (0.2 uW at tt, 2 uW at ff, from the edge on);
  * at the end of the hold, an operating point with every node of the cell (its internal
    nets, brought out of the netlist, and its outputs) set by a source to the level the
    transient left it at, the inputs at their levels. In DC the power all the sources
    deliver (supply, inputs and the node sources) is the power the devices dissipate at
    that instant (Tellegen: capacitors carry no DC current), and it is never negative. A
    node source at its node's own level delivers only the current that was moving the node;
    one a few microvolts off a driven node's level adds that error squared over the
    driver's resistance (1e-14 W for 10 uV and 5 kohm). The sum is of terms up to VDD
    times the nanoamperes such sources trade through conducting devices, so the operating
    point's currents must balance to a small part of the figure over VDD: each node source
    sits behind R_ON (an ohm: the drop across it, from which ngspice's current is read, far
    above the rounding of the node's voltage), and a run whose source currents miss zero
    by more than OP_BALANCE of the figure is an error.

Why the dissipation and not the supply's power averaged over a window at the end of the hold
(each run reports that too): two microseconds after the clock stopped, the supply's average
still carries the charge that moves the drifting nodes, and where the clock's last edge
pumped a node above VDD (the first stage's node between its two PMOS) that charge flows back
into the supply: the average is negative in many states of the flip-flops (e.g. -100 pW at
tt in tspc_div2 with its clock low, which dissipates a hundred pW), and it moves by a factor
of two or more with the clock period or the output load (more than fivefold at tt in the
2/3 divider cell with nothing but the order of the extracted netlist's cards). The
dissipation of most states moves by a few per cent with them (a state whose drooping node
sits near a device's threshold, more; see below). tests/test_state_leakage.py holds the figures
against a bench of its own.

What the figure depends on: it is the power at HOLD_S after the clock stopped, not of a cell
stopped for ever (the drift goes on until the outputs lose their levels, about a hundred
microseconds at ss, reports/dividers.md); and in the states where a node off its rail makes
a stage conduct, on how sharp the clock's last edge was (the level that edge leaves on the
node: about a factor of two between 0.033 and 0.05 ns, and again to 0.083 ns, in the 2/3
divider cell with its clock high). RAMP_S is a sharp clock, between the library grid's two
sharpest slews (0.02 and 0.05 ns 20-80 %, 0.033 and 0.083 ns 0-100 %). The outputs are
read at the start and at the end of the hold: each within SETTLED of the rail the state
gives it, or the run is an error.

The runs are transients of pA currents: ngspice's default absolute current tolerance (1 pA)
and charge tolerance (1e-14 C) leave errors of hundreds of pW in the supply's average, and
move the drifting nodes; OPTIONS tightens both (in the netlist: an `option` command in the
control script does not outlive the `reset` of each run). OPTIONS also integrates by Gear's
method: under the trapezoidal rule a node held by a conducting device (a few kohm and fF,
picoseconds) rings about its level at the hold's nanosecond steps and ends the hold tens of
microvolts off it, which the operating point turns into the holding device's current times
that offset: in tspc_div2 at tt with the clock high and Q low, first-stage nodes 120 uV
below ground gave 66.4 pW where Gear's method, whose held nodes end within nanovolts of
their levels, gives 44.1 pW (tests/test_state_leakage.py's bench on the same netlist).
One thread per ngspice, fixed stimuli: the same figures on every run.
"""
import re
from pathlib import Path

from shtick.characterise.dynamic import T0
from shtick.characterise.specs import LEAKAGE_FLOOR_PW

RAMP_S = 0.05e-9            # every clock and data edge, 0-100 % (see above)
PERIOD_S = 5e-9             # 200 MHz: far below every cell's f_max, far above its leakage limit
RUN_EDGES = 6               # at least this many active edges before the clock stops
LOAD_F = 5e-15              # on every output: about one hv x1 input
HOLD_S = 2e-6               # the clock stopped this long in the state
AVG_S = 30e-9               # the supply's power averaged over the last part of the hold
OPTIONS = "abstol=1e-15 chgtol=1e-17 method=gear"
STEP_S = AVG_S / 10         # largest step of a run (its edges are breakpoints)
TAIL_S = 1e-9               # the run goes on past the hold (a measurement at its last
                            # instant may find nothing)
SETTLE_S = 2e-9             # the hold starts this long after the state's data
DATA_AFTER_S = 0.15e-9      # a data change after the end of a clock ramp
FINAL_AFTER_S = 2e-9        # the state's data after the last clock edge (settled, above)
SETTLED = 0.1               # an output within 10 % of VDD of its rail
# a node source's resistor in the transient (off: a node that holds charge here leaks a few
# fA, and 1e15 ohm to ground moves such a node's drift and the supply's average by hundreds
# of pW; 1e21 ohm leaves them as without the source) / in the operating point (on: far
# below the kohms of a node's driver, so the node sits within nanovolts of its level; not
# far below an ohm: ngspice reads a source's current off the drop across its resistor, and
# 1e-3 ohm leaves the currents of the operating point out of balance by a few pA, which
# times VDD is several pW (tspc_dff at tt with D = 0 and the clock high: 17.0 pW against
# 10.6 pW at 1 to 10 ohm, the same node levels). See OP_BALANCE.
R_OFF, R_ON = 1e21, 1.0
# the currents of all the sources of the operating point (supply, ground, inputs, node
# sources) sum to zero in DC; what they miss by, times VDD, is an error of the dissipation,
# which must stay under this fraction of it (or LEAKAGE_FLOOR_PW, whichever is larger)
OP_BALANCE = 0.01


def subckt_nodes(text, name):
    """(pins, the other nodes of its device and capacitor cards, sorted) of `.subckt name`
    in a netlist of X (d g s b model) and C (a b value) cards."""
    m = re.search(rf"^\.subckt {re.escape(name)} (.*)$", text, re.M | re.I)
    if m is None:
        raise ValueError(f"{name}: no .subckt {name} in its netlist")
    pins = m.group(1).split()
    nodes = set()
    for line in text[m.end():].splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower().startswith(".ends"):
            break
        if f[0][0] in "Xx":
            nodes.update(f[1:5])
        elif f[0][0] in "Cc":
            nodes.update(f[1:3])
        else:
            raise ValueError(f"{name}: card {f[0]} in its netlist is neither a device nor a "
                             "capacitor")
    return pins, sorted(n for n in nodes if n not in pins and n != "0")


class StoppedClock:
    """Mixin of a DynBench whose `reading` (shtick.views.tspc.Flop or shtick.views.fsm
    .StateMachine) names the clock, its active edge, the data inputs and the outputs. With
    `stopped` set, the netlist's internal nets are brought out (the operating point sets
    them): only a bench of add_stopped runs sets it."""
    stopped = False

    def netlist(self, work):
        path = super().netlist(work)
        return self._bring_out(path) if self.stopped else path

    def header(self, netlist_name):
        out = super().header(netlist_name)
        return self._stopped_header(out) if self.stopped else out

    def _bring_out(self, path):
        """Rewrite the cell's netlist with its internal nets as extra pins of CELL_x;
        self.inner lists them."""
        path = Path(path)
        name = self.cell.name
        text = path.read_text()
        pins, self.inner = subckt_nodes(text, name)
        text = re.sub(rf"^\.subckt {re.escape(name)} .*$",
                      f".subckt {name}_x {' '.join(pins + self.inner)}", text,
                      count=1, flags=re.M | re.I)
        text = re.sub(rf"^\.ends {re.escape(name)}\b", f".ends {name}_x", text, count=1,
                      flags=re.M | re.I)
        path.write_text(text)
        return path

    def _clamps(self):
        """(name, node) of every node source: the internal nets (through the instance's
        extra pins) and the outputs."""
        return [(f"n{k}", f"f_{k}") for k in range(len(self.inner))] + \
            [(f"o_{o}", o) for o in self.reading.outputs]

    def _stopped_header(self, out):
        """The deck header with the cell as CELL_x and a source behind R_OFF on every
        node."""
        lg = self.logic
        rails = {lg.vdd: "VDD", lg.vss: "VSS"}
        clamps = self._clamps()
        out = [x for x in out if not x.startswith("XDUT ")]
        out.insert(4, f".options {OPTIONS}")
        out.insert(5, ".param " + " ".join(f"vf_{c}=0 rf_{c}={R_OFF:g}" for c, _ in clamps))
        out.append("XDUT " + " ".join(rails.get(p, p) for p in self.cell.pins) + " "
                   + " ".join(f"f_{k}" for k in range(len(self.inner)))
                   + f" {self.cell.name}_x")
        for c, node in clamps:
            out += [f"RF_{c} {node} g_{c} {{rf_{c}}}", f"VF_{c} g_{c} 0 DC {{vf_{c}}}"]
        return out

    def _stop_times(self, vecs, final, level):
        """Edges of one run: {pin: [(t50, ramp, new)]}, the initial levels, the start of
        the hold (SETTLE_S after the state's data, which come FINAL_AFTER_S after the last
        clock edge) and its end. The clock starts at its idle level; each vector of `vecs`
        is applied DATA_AFTER_S after the idle edge and captured by the active edge half a
        period later."""
        r = self.reading
        clk, act = r.clock, (1 if r.edge == "rise" else 0)
        start = vecs[0] if vecs else final
        edges = {p: [] for p in self.pins_in}
        lvl = dict(start)
        t = last = T0

        def data(at, vec):
            for p in r.inputs:
                if vec[p] != lvl[p]:
                    edges[p].append((at + RAMP_S / 2, RAMP_S, vec[p]))
                    lvl[p] = vec[p]
        for n, v in enumerate(vecs):
            data(t + DATA_AFTER_S, v)
            t_act = t + PERIOD_S / 2
            edges[clk].append((t_act, RAMP_S, act))
            last = t_act + RAMP_S / 2
            if n < len(vecs) - 1 or level != act:
                edges[clk].append((t_act + PERIOD_S / 2, RAMP_S, 1 - act))
                last = t_act + PERIOD_S / 2 + RAMP_S / 2
            t = t_act + PERIOD_S / 2
        data(last + FINAL_AFTER_S, final)
        hold = last + FINAL_AFTER_S + RAMP_S + SETTLE_S
        init = {clk: (1 - act) if vecs else level, **start}
        return edges, init, hold, hold + HOLD_S

    def add_stopped(self, tag, vecs, final, level):
        """One run: an active edge per data vector of `vecs`, the clock left at `level`,
        the data at `final`, held HOLD_S; then the operating point at the levels it
        reached. Echoes (tag) the dissipation there, the power the supply and the input
        sources delivered averaged over the last AVG_S of the hold, and every output at
        the start of the hold and at its end. The lines are written with the deck (the
        node sources are known once the netlist is)."""
        if not self.stopped:
            raise ValueError("add_stopped needs a bench made with stopped=True")
        k = len(self.lines)
        self.lines.append(lambda: self._stopped_lines(k, tag, vecs, final, level))

    def deck(self, netlist_name):
        lines, self.lines = self.lines, []
        try:
            for x in lines:
                if callable(x):
                    self.lines += x()
                else:
                    self.lines.append(x)
            return super().deck(netlist_name)
        finally:
            self.lines = lines

    def _stopped_lines(self, k, tag, vecs, final, level):
        r = self.reading
        clamps = self._clamps()
        saved, self.lines = self.lines, []
        self._set(**{f"rf_{c}": R_OFF for c, _ in clamps},
                  **{f"vf_{c}": 0.0 for c, _ in clamps})
        edges, init, hold, stop = self._stop_times(vecs, final, level)
        self.apply(init, edges)
        self.lines += [f"alter CL_{o} = {LOAD_F:.6g}" for o in r.outputs]
        self.lines.append(f"tran {STEP_S / 100:.4g} {stop + TAIL_S:.6g} 0 {STEP_S:.4g}")
        a = stop - AVG_S
        levels = {r.clock: level, **final}
        self.lines.append(f"meas tran pv_{k} avg i(VVDD) from={a:.6g} to={stop:.6g}")
        terms = [f"pv_{k}*{self.vdd:.6g}"]
        for p in self.pins_in:
            if levels[p]:
                self.lines.append(f"meas tran pi_{p}_{k} avg i(V_{p}) from={a:.6g} "
                                  f"to={stop:.6g}")
                terms.append(f"pi_{p}_{k}*{self.vdd * levels[p]:.6g}")
        self.lines.append(f"let lk_{k} = -({' + '.join(terms)})")
        names = [f"lk_{k}"]
        for n, t in enumerate((hold, stop)):
            for m, o in enumerate(r.outputs):
                nm = f"o{n}_{m}_{k}"
                self.lines.append(f"meas tran {nm} find v({o}) at={t:.6g}")
                names.append(nm)
        for c, node in clamps:
            self.lines.append(f"meas tran v{c}_{k} find v({node}) at={stop:.6g}")
        # the transient's figures kept as a variable: the operating point is a new plot
        self.lines.append(f'set st_{k} = "' + " ".join(f"$&{x}" for x in names) + '"')
        self.lines += [f"alterparam vf_{c} = $&v{c}_{k}" for c, _ in clamps]
        self._set(**{f"rf_{c}": R_ON for c, _ in clamps})
        self.apply(levels)
        self.lines.append("op")
        terms = [f"i(VVDD)*{self.vdd:.6g}"] + \
            [f"i(V_{p})*{self.vdd * levels[p]:.6g}" for p in self.pins_in if levels[p]] + \
            [f"i(VF_{c})*v(g_{c})" for c, _ in clamps]
        self.lines.append(f"let dp_{k} = -({' + '.join(terms)})")
        every = ["i(VVDD)", "i(VVSS)"] + [f"i(V_{p})" for p in self.pins_in] + \
            [f"i(VF_{c})" for c, _ in clamps]
        self.lines.append(f"let kb_{k} = {' + '.join(every)}")
        self.lines.append(f'echo "{tag} $&dp_{k} $st_{k} $&kb_{k}" >> results.txt')
        self.lines.append("destroy all")
        out, self.lines = self.lines, saved
        return out

    def stopped_levels(self, vals, what, want=None):
        """(dissipation W, supply power W, {output: 0/1}) of an add_stopped result; every
        output within SETTLED of a rail at both samples and the same at both, and equal to
        `want` {output: 0/1} when given, and the operating point's source currents
        balanced (OP_BALANCE), else an error naming `what`."""
        r, v = self.reading, self.vdd
        no = len(r.outputs)
        miss = abs(vals[2 + 2 * no]) * v
        if miss > max(OP_BALANCE * abs(vals[0]), LEAKAGE_FLOOR_PW * 1e-12):
            raise RuntimeError(
                f"{self.cell.name} {self.corner.name} {what}: the operating point's source "
                f"currents sum to {miss / v:.3g} A, times VDD {miss * 1e12:.3g} pW: more than "
                f"{OP_BALANCE:g} of the dissipation {vals[0] * 1e12:.4g} pW")
        got = {}
        for n in range(2):
            for m, o in enumerate(r.outputs):
                x = vals[2 + n * no + m]
                b = 1 if abs(x - v) <= SETTLED * v else 0 if abs(x) <= SETTLED * v else None
                if b is None or got.setdefault(o, b) != b or \
                        (want is not None and want[o] != b):
                    raise RuntimeError(
                        f"{self.cell.name} {self.corner.name} {what}: {o} at {x:.3g} V "
                        f"{'when the hold began' if n == 0 else 'after the hold'}"
                        + (f" (the state gives {want[o]})" if want is not None else "")
                        + ": the state was not reached or not kept")
        return vals[0], vals[1], got
