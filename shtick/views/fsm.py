"""A clocked cell with several bits of state (the 2/3 divider cell), read from its transistors.

shtick.views.tspc.Flop describes one-bit registers (a D flip-flop, a divide-by-2). A cell
like tspc_div23 holds three bits in three TSPC stages and has two outputs that are two of
them. This module finds, at switch level (shtick.views.logic, floating nets keep their
charge), for a cell with `*.DYNAMIC` nodes:

  * the clock and its active edge: the one input for which every state the cell reaches
    (from every net seeded 0 and seeded 1, after two cycles with any data, closed under
    further cycles) holds every output against every data vector with the clock at either
    level, and with which the state bits below exist;
  * the state bits: the smallest set of `*.DYNAMIC` nodes that keep their value from one
    active edge to the next whatever the data does (not a node that follows the data or
    is precharged in the idle phase) and whose values, in the reached states, decide
    every output (each output equals one of them or its complement) and
    decide their own values after the next active edge for every data vector, the same
    whatever the history. Their names are the nodes' own (no cell name is used);
  * per state bit its next-state function, a sum of products over the data inputs and the
    state variables `IQ_<node>` (the node's value after an edge), and per output its
    function `IQ_<node>` or `IQN_<node>`.

Nothing is typed per cell. The next-state functions are what the Liberty ff groups and the
Verilog model would say; tests/test_div23_fsm.py holds them against the divider's
description.
"""
import itertools

from shtick.views.clocked import Clocked
from shtick.views.domino import _sop


class StateMachine(Clocked):
    NOT_SHAPE = NOT_ONE = "not a clocked state machine"

    def __init__(self, cell):
        self.bits, self.functions, self.table, self.states, self.full = self._search(cell)

    def _candidate(self, clk, active):
        lg = self.logic
        data, vecs, states = self._explore(clk, active)
        if not states:
            return None
        succ = [[self._cycle(clk, active, v, s) for v in vecs] for s in states]
        # a state bit keeps its value from one active edge to the next, whatever the data
        # does in between (a node that follows the data or is precharged is not one)
        def kept(n):
            for s in states:
                if s.get(n) not in (0, 1):
                    return False
                for w in vecs:
                    h = lg.evaluate({clk: active, **w}, s)
                    h2 = lg.evaluate({clk: 1 - active, **w}, h)
                    if h.get(n) != s[n] or h2.get(n) != s[n]:
                        return False
            return True
        nodes = [n for n in self.cell.dynamic if kept(n)]
        for size in range(1, len(nodes) + 1):
            for bits in itertools.combinations(nodes, size):
                funcs = {}
                for o in lg.outputs:
                    for b in bits:
                        if all(s[o] == s[b] for s in states):
                            funcs[o] = f"IQ_{b}"
                            break
                        if all(s[o] != s[b] for s in states):
                            funcs[o] = f"IQN_{b}"
                            break
                if len(funcs) != len(lg.outputs):
                    continue
                table, ok = {}, True
                for s, nxt in zip(states, succ):
                    here = tuple(s[b] for b in bits)
                    for v, t in zip(vecs, nxt):
                        key = tuple(v[p] for p in data) + here
                        val = tuple(t.get(b) for b in bits)
                        if any(x not in (0, 1) for x in val) or \
                                table.setdefault(key, val) != val:
                            ok = False
                            break
                    if not ok:
                        break
                if ok:
                    full = {}
                    for s in states:
                        full.setdefault(tuple(s[b] for b in bits), s)
                    reached = sorted(full)
                    return list(bits), funcs, table, reached, full
        return None

    # -- functions -----------------------------------------------------------------------
    def variables(self):
        return self.inputs + [f"IQ_{b}" for b in self.bits]

    def next_state(self, bit):
        """Sum of products of `bit`'s next value over the data inputs and the state
        variables; unreached state codes are don't-cares, written as 0 (minimised over
        the reached ones only would need a don't-care cover: kept simple and exact)."""
        k = self.bits.index(bit)
        ones = [key for key, val in self.table.items() if val[k] == 1]
        return _sop(self.variables(), ones)

    def step(self, vec, state):
        """Next state code (tuple over self.bits) after an active edge with data `vec`."""
        return self.table[tuple(vec[p] for p in self.inputs) + tuple(state)]

    def output(self, o, state):
        f = self.functions[o]
        b = f.split("_", 1)[1]
        v = state[self.bits.index(b)]
        return v if f.startswith("IQ_") else 1 - v

    # -- sequences (benches, tests) ------------------------------------------------------
    def observe(self, state):
        """Output values (in self.outputs order) of a state code."""
        return tuple(self.output(o, state) for o in self.outputs)

    def run(self, state, vecs):
        """State codes after each active edge of the vector sequence `vecs`."""
        out = []
        for v in vecs:
            state = self.step(v, state)
            out.append(state)
        return out

    def synchronising_word(self, max_len=8):
        """Shortest vector sequence that takes every reached state to one state (breadth
        first over the sets of states it can still be in); None when there is none within
        max_len. A divider has no reset: this is how a bench (or a testbench) knows its
        state without one."""
        vecs = self.vectors()
        start = frozenset(self.states)
        seen, layer = {start: []}, [start]
        for _ in range(max_len):
            nxt = []
            for s in layer:
                for k, v in enumerate(vecs):
                    t = frozenset(self.step(v, c) for c in s)
                    if t not in seen:
                        seen[t] = seen[s] + [k]
                        if len(t) == 1:
                            return [vecs[i] for i in seen[t]], next(iter(t))
                        nxt.append(t)
            layer = nxt
        return None
