"""What an edge-triggered flip-flop (the TSPC cells) is, read from its transistors.

A cell is a flip-flop when it has `*.DYNAMIC` nodes, one output, and one input pin (its
clock) for which the switch-level model (shtick.views.logic, floating nets keep their
charge) behaves as an edge-triggered register:

  * after two clock cycles (clock low with data u, edge, clock back, data v, edge) the
    output is a 0/1 function of v alone, whatever u and the initial charge were: the
    next_state function, written as a sum of products over the data inputs;
  * with the clock held at either level after that edge, no other data vector moves the
    output (it does not follow its inputs: not a latch, not a gate).

The clock's active edge is the one that captures (rising for the Yuan-Svensson TSPC cells
of cells/tspc.cdl). Nothing is read from cell names. The Liberty writer (ff group), the
Verilog writer, the datasheets and the characterisation read the same answers.
"""
import itertools

from shtick.views.domino import _sop
from shtick.views.logic import Logic


class Flop:
    def __init__(self, cell):
        self.cell = cell
        self.logic = lg = Logic(cell)
        if not cell.dynamic or len(lg.outputs) != 1 or len(lg.inputs) < 2:
            raise ValueError(f"{cell.name}: not a flip-flop (needs *.DYNAMIC, one output)")
        self.output = lg.outputs[0]
        self.nets = sorted({n for d in cell.devices for n in (d.drain, d.source, d.gate)})
        found = []
        for clk in lg.inputs:
            for active in (1, 0):
                table = self._capture_table(clk, active)
                if table is not None:
                    found.append((clk, active, table))
        if len(found) != 1:
            raise ValueError(f"{cell.name}: not an edge-triggered flip-flop "
                             f"({len(found)} clock candidates)")
        self.clock, clk_active, self.table = found[0]
        self.edge = "rise" if clk_active else "fall"
        self.inputs = [p for p in lg.inputs if p != self.clock]

    # -- switch level ------------------------------------------------------------------
    def _cycle(self, clk, active, vec, state):
        """Clock at its idle level with data `vec`, then the active edge: net values."""
        s = self.logic.evaluate({clk: 1 - active, **vec}, state)
        return self.logic.evaluate({clk: active, **vec}, s)

    def _capture_table(self, clk, active):
        data = [p for p in self.logic.inputs if p != clk]
        vecs = [dict(zip(data, b)) for b in itertools.product((0, 1), repeat=len(data))]
        table = {}
        for v in vecs:
            got = set()
            for u in vecs:
                for seed in (0, 1):
                    s = {n: seed for n in self.nets}
                    s = self._cycle(clk, active, u, s)
                    s = self._cycle(clk, active, v, s)
                    q = s.get(self.output)
                    if q not in (0, 1):
                        return None
                    # hold: every other vector, clock at the active then the idle level
                    for w in vecs:
                        h = self.logic.evaluate({clk: active, **w}, s)
                        h2 = self.logic.evaluate({clk: 1 - active, **w}, h)
                        if h.get(self.output) != q or h2.get(self.output) != q:
                            return None
                    got.add(q)
            if len(got) != 1:
                return None
            table[tuple(v[p] for p in data)] = got.pop()
        if len(set(table.values())) < 2:
            return None          # a constant: the clock does not capture anything
        return table

    def floating(self, values):
        """Nets that no conducting path joins to a rail, with every gate at `values`
        (the nets that hold charge in that state)."""
        lg = self.logic
        parent = {}

        def find(a):
            while parent.get(a, a) != a:
                a = parent[a]
            return a
        for d in self.cell.devices:
            g = values.get(d.gate)
            if (d.kind == "n" and g == 1) or (d.kind == "p" and g == 0):
                ra, rb = find(d.drain), find(d.source)
                if ra != rb:
                    parent[ra] = rb
        rails = {find(lg.vdd), find(lg.vss)}
        return {n for n in self.nets if find(n) not in rails and n not in lg.inputs}

    def next_q(self, vec):
        """Output after an active edge with data `vec` {pin: 0/1}."""
        return self.table[tuple(vec[p] for p in self.inputs)]

    def next_state(self):
        """Liberty next_state: sum of products over the data inputs."""
        ones = [k for k, q in self.table.items() if q == 1]
        return _sop(self.inputs, ones)

    def vectors(self):
        return [dict(zip(self.inputs, b))
                for b in itertools.product((0, 1), repeat=len(self.inputs))]

    def side_vector(self, inp):
        """Levels of the other data inputs for which `inp` alone decides the next state
        (first in counting order), and the sense (True: next = inp)."""
        for v in self.vectors():
            if v[inp] == 0:
                a, b = self.next_q(v), self.next_q(dict(v, **{inp: 1}))
                if a != b:
                    return {p: x for p, x in v.items() if p != inp}, b > a
        raise ValueError(f"{self.cell.name}: {inp} never decides the next state")

    def data_vector(self, q):
        """A data vector capturing `q`, the first data input deciding it (others
        sensitising): (vector, deciding pin)."""
        inp = self.inputs[0]
        side, pos = self.side_vector(inp)
        return dict(side, **{inp: q if pos else 1 - q})
