"""What a clocked dynamic cell is, read from its transistors (switch level, like logic.py).

shtick.views.logic treats every input alike, which is right for static cells and wrong for a
precharge/evaluate gate: its clock is not a data input, its output is not a combinational
function of the inputs, and it only works when its inputs are monotonic during evaluate.
This module finds, for each cell with a `*.DYNAMIC` node:

  * the precharge device (a transistor from the dynamic node to a rail whose gate is an input
    pin): a PMOS to VDD makes an n-type gate (clock CLK, precharge while it is 0, NMOS
    evaluate network), an NMOS to VSS a p-type gate (clock CLKB, precharge while it is 1,
    PMOS evaluate network);
  * the data inputs and their "active" level (1 for n-type, 0 for p-type), dual-rail pairs
    (X and XN both pins) which must carry complementary values once they arrive;
  * the evaluate condition `fire` (the dynamic node leaves its precharge value) as a sum of
    products over the data inputs, and the output value in precharge and after firing.

and recognises the FCR switch (no outputs, NMOS devices between two inout pins, gated by
one input or diode-connected). Everything here is pure: the Liberty writer, the Verilog writer, the
datasheets, the characterisation and the functional test all read the same answers.
"""
import itertools
from dataclasses import dataclass

from shtick.views.logic import Logic, _minimise


@dataclass(frozen=True)
class Arc:
    """One timing arc of a dynamic cell (the same list for Liberty and Verilog specify)."""
    related: str      # related (from) pin
    pin: str          # to pin (output)
    kind: str         # "evaluate" (clock edge), "precharge" (clock edge, Liberty clear or
                      # preset), "data"
    edge: str         # output edge: "rise" or "fall"


def _sop(inputs, ones):
    if not ones:
        return "0"
    if len(ones) == 2 ** len(inputs):
        return "1"
    terms = _minimise(ones, len(inputs))
    return "|".join("(" + "&".join(("" if b == "1" else "!") + inputs[i]
                                   for i, b in enumerate(t) if b != "-") + ")"
                    for t in terms)


class Domino:
    """A precharge/evaluate (domino) gate: n-type or p-type."""

    def __init__(self, cell):
        self.cell = cell
        self.logic = lg = Logic(cell)
        if not cell.dynamic:
            raise ValueError(f"{cell.name}: no *.DYNAMIC node")
        self.node = cell.dynamic[0]
        pre = [d for d in cell.devices if d.gate in lg.inputs
               and {d.drain, d.source} in ({self.node, lg.vdd}, {self.node, lg.vss})
               and (d.kind == "p") == (lg.vdd in (d.drain, d.source))]
        if len(pre) != 1 or len(lg.outputs) != 1:
            raise ValueError(f"{cell.name}: expected one precharge device and one output")
        self.precharge_device = pre[0]
        self.ntype = pre[0].kind == "p"
        self.clock = pre[0].gate
        self.output = lg.outputs[0]
        self.inputs = [p for p in lg.inputs if p != self.clock]
        self.pairs = {p: p + "N" for p in self.inputs if p + "N" in self.inputs}
        self.partner = {**self.pairs, **{n: p for p, n in self.pairs.items()}}
        # levels: clock in precharge / evaluate, dynamic node precharged, data inputs at rest
        self.clk_pre = 0 if self.ntype else 1
        self.clk_eval = 1 - self.clk_pre
        self.node_pre = 1 if self.ntype else 0
        self.active = 1 if self.ntype else 0
        self.inactive = 1 - self.active
        self.out_pre = self._settle(self.clk_pre, {p: self.inactive for p in self.inputs},
                                    )[self.output]
        fired = self.fire_vectors()
        if not fired:
            raise ValueError(f"{cell.name}: no input vector evaluates")
        self.out_fired = self._settle(self.clk_eval, fired[0])[self.output]
        if self.out_pre not in (0, 1) or self.out_fired != 1 - self.out_pre:
            raise ValueError(f"{cell.name}: output does not follow the dynamic node")

    # -- switch level ----------------------------------------------------------------
    def _settle(self, clk, vec):
        """Net values with the clock at `clk` and data `vec`, starting from the precharged
        state (dynamic node at its precharge level, output at its complement)."""
        seed = {self.node: self.node_pre, self.output: 1 - self.node_pre}
        return self.logic.evaluate({self.clock: clk, **vec}, seed)

    def fires(self, vec):
        """True when `vec` (all data inputs) discharges (n) / charges (p) the dynamic node."""
        v = self._settle(self.clk_eval, vec)[self.node]
        if v not in (0, 1):
            raise ValueError(f"{self.cell.name}: dynamic node {v} for {vec}")
        return v != self.node_pre

    def vectors(self):
        """Every data vector in counting order (first input most significant)."""
        return [dict(zip(self.inputs, bits))
                for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def legal(self, vec):
        """A vector an evaluate phase may end with: every dual-rail pair complementary."""
        return all(vec[p] != vec[n] for p, n in self.pairs.items())

    def legal_vectors(self):
        return [v for v in self.vectors() if self.legal(v)]

    def fire_vectors(self):
        return [v for v in self.legal_vectors() if self.fires(v)]

    def evaluate_output(self, vec):
        """Output at the end of an evaluate phase whose inputs ended at `vec`."""
        return self.out_fired if self.fires(vec) else self.out_pre

    def fire_function(self):
        """Liberty sum of products over ALL data vectors (the transistors' condition, which
        is monotonic: positive in every input for n-type, negative for p-type)."""
        ones = [tuple(v[p] for p in self.inputs) for v in self.vectors() if self.fires(v)]
        return _sop(self.inputs, ones)

    def latch_data(self):
        """Liberty latch `data_in`: the output's value while the clock holds evaluate, a sum
        of products over ALL data vectors. It is positive in every input in the circuit's
        sense (an n-type input rising raises the output, a p-type input falling lowers it),
        and OpenSTA takes a latch D -> Q arc's input edge from this expression's sense, not
        from the arc's timing_sense nor through an IQN output (docs/dynamic-views.md), so
        the latch holds the output itself: n-type `(A&B)` (the evaluate condition), p-type
        `(BN)|(AN)` (the complement of the active-low condition `(!AN&!BN)`)."""
        ones = [tuple(v[p] for p in self.inputs) for v in self.vectors()
                if self.evaluate_output(v) == 1]
        return _sop(self.inputs, ones)

    def latch_reset(self):
        """The Liberty latch attribute (and timing_type) of the precharge: `clear` when it
        takes the output to 0 (n-type), `preset` when to 1 (p-type)."""
        return "clear" if self.out_pre == 0 else "preset"

    # -- arcs and sensitising vectors ----------------------------------------------------
    def side_vectors(self, inp):
        """Every level of the other data inputs for which `inp` going active fires the gate
        (and the gate does not fire before it), from the legal vectors in counting order,
        `inp`'s dual-rail partner held at rest; each once. A data arc's tables are the worst
        case over all of them (shtick.characterise.dynamic): with parallel branches or
        shared stacks, `inp` fires through a different path (stack position, branch) under
        each."""
        out = []
        for vec in self.legal_vectors():
            if inp in self.partner:
                vec = dict(vec, **{self.partner[inp]: self.inactive})
            before, after = dict(vec, **{inp: self.inactive}), dict(vec, **{inp: self.active})
            side = {p: v for p, v in vec.items() if p != inp}
            if not self.fires(before) and self.fires(after) and side not in out:
                out.append(side)
        if not out:
            raise ValueError(f"{self.cell.name}: no vector sensitises {inp}")
        return out

    def rest_vector(self):
        """Every data input at rest (dual-rail null): the gate does not fire."""
        vec = {p: self.inactive for p in self.inputs}
        assert not self.fires(vec)
        return vec

    def eval_edge(self):
        """Clock edge that starts evaluate: rise (n-type, CLK) or fall (p-type, CLKB)."""
        return "rise" if self.ntype else "fall"

    def close_edge(self):
        return "fall" if self.ntype else "rise"

    def fired_edge(self):
        """Output edge when the gate fires."""
        return "rise" if self.out_fired == 1 else "fall"

    def arcs(self):
        fe = self.fired_edge()
        pe = "fall" if fe == "rise" else "rise"
        out = [Arc(self.clock, self.output, "evaluate", fe),
               Arc(self.clock, self.output, "precharge", pe)]
        out += [Arc(p, self.output, "data", fe) for p in self.inputs]
        return out


class Switch:
    """The FCR switch: a cell without outputs whose devices are all NMOS, gated by one
    input pin (CLKB) or by its own inout pins (a diode-connected device), between inout
    (B) pins, the dynamic nodes it joins."""

    def __init__(self, cell):
        lg = Logic(cell)
        self.cell = cell
        ends = [p for p in cell.pins if cell.directions.get(p) == "B"]
        gates = sorted({d.gate for d in cell.devices if d.gate in lg.inputs},
                       key=cell.pins.index)
        if lg.outputs or len(ends) != 2 or len(gates) != 1 or lg.inputs != gates or \
                any(d.kind != "n" for d in cell.devices) or \
                any(d.gate not in gates + ends and d.gate not in (d.drain, d.source)
                    for d in cell.devices):
            raise ValueError(f"{cell.name}: not a pass switch")
        self.gate = gates[0]
        self.ends = ends
        self.inputs = [self.gate]
        self.vdd, self.vss = lg.vdd, lg.vss


def classify(cell):
    """'flop', 'domino', 'fsm' (shtick.views.fsm), 'switch' or None (a static cell, a tie, tap, fill or decap)."""
    if not cell.devices:
        return None
    if cell.dynamic:
        from shtick.views.tspc import Flop
        try:
            Flop(cell)      # an edge-triggered register (shtick.views.tspc)
            return "flop"
        except ValueError:
            pass
        try:
            Domino(cell)   # raises on a dynamic cell we cannot describe
            return "domino"
        except ValueError as e:
            from shtick.views.fsm import StateMachine
            try:
                StateMachine(cell)  # several bits of state (the 2/3 divider cell)
                return "fsm"
            except ValueError:
                raise e from None
    try:
        Switch(cell)
        return "switch"
    except ValueError:
        return None
