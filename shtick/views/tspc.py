"""What an edge-triggered flip-flop (the TSPC cells) is, read from its transistors.

A cell is a flip-flop when it has `*.DYNAMIC` nodes, at least one input and one output, and
exactly one input pin (its clock), with one of its edges, for which the switch-level model
(shtick.views.logic, floating nets keep their charge) behaves as a one-bit edge-triggered
register:

  * the states it reaches (from every net seeded 0 and seeded 1, after two clock cycles
    with any data, closed under further cycles) each have every output at 0 or 1;
  * its state is one output, the first in pin order whose value decides every other
    output: each other output equals it (Liberty function "IQ") or its complement
    ("IQN");
  * an active edge with data v, from any reached state whose state output is q, leaves
    the state output at one 0/1 value next(v, q), the same whatever the history, for
    every v and both q: the next_state function over the data inputs and IQ (a D
    flip-flop's does not depend on IQ: "(D)"; a divide-by-2, whose only input is its
    clock, gives "(!IQ)", a toggle), and next is not a constant;
  * with the clock held at either level after an edge, no data vector moves any output
    (it does not follow its inputs: not a latch, not a gate).

The clock's active edge is the one that captures (rising for the Yuan-Svensson TSPC cells
of cells/tspc.cdl and cells/divider.cdl). Nothing is read from cell names. The Liberty
writer (ff group), the Verilog writer, the datasheets and the characterisation read the
same answers.
"""

from shtick.views.clocked import Clocked
from shtick.views.domino import _sop

STATE = "IQ"            # the state variable's name in next_state (Liberty ff (IQ, IQN))


class Flop(Clocked):
    NOT_SHAPE = "not a flip-flop (needs *.DYNAMIC, an input and an output)"
    NOT_ONE = "not an edge-triggered flip-flop"

    def __init__(self, cell):
        self.output, self.functions, self.table = self._search(cell)

    def _candidate(self, clk, active):
        """(state output, {output: IQ/IQN}, {(data..., q): next q}) or None."""
        lg = self.logic
        data, vecs, states = self._explore(clk, active)
        if not states:
            return None
        for q in lg.outputs:
            funcs = {}
            for o in lg.outputs:
                if all(s[o] == s[q] for s in states):
                    funcs[o] = STATE
                elif all(s[o] != s[q] for s in states):
                    funcs[o] = STATE + "N"
            if len(funcs) != len(lg.outputs):
                continue
            table = {}
            for s in states:
                for v in vecs:
                    key = tuple(v[p] for p in data) + (s[q],)
                    nxt = self._cycle(clk, active, v, s)[q]
                    if table.setdefault(key, nxt) != nxt:
                        table = None
                        break
                if table is None:
                    break
            if table is None or len(table) != 2 * len(vecs):
                continue         # a history decides it, or a state is never reached
            if len(set(table.values())) < 2:
                continue         # a constant: the clock does not capture anything
            return q, funcs, table
        return None

    # -- the register's function ---------------------------------------------------------
    def uses_state(self):
        """True when the next state depends on the stored one (a toggle, for instance)."""
        return any(self.table[k[:-1] + (0,)] != self.table[k[:-1] + (1,)]
                   for k in self.table)

    def next_q(self, vec, q=None):
        """State output after an active edge with data `vec` {pin: 0/1}, from the stored
        value `q` (needed only when the next state depends on it)."""
        key = tuple(vec[p] for p in self.inputs)
        a, b = self.table[key + (0,)], self.table[key + (1,)]
        if q is None:
            if a != b:
                raise ValueError(f"{self.cell.name}: the next state depends on the stored "
                                 "value")
            return a
        return b if q else a

    def next_state(self):
        """Liberty next_state: sum of products over the data inputs and IQ."""
        ones = [k for k, q in self.table.items() if q == 1]
        return _sop(self.inputs + [STATE], ones)

    def function(self, output):
        """Liberty function of an output pin: IQ or IQN."""
        return self.functions[output]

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
