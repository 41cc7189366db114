"""What a flip-flop (shtick.views.tspc.Flop) and a state machine (shtick.views.fsm
.StateMachine) share: the search for the one clock input and active edge, and the
switch-level exploration of the states a candidate reaches. Each subclass says what a
candidate must be (`_candidate`); the exploration is the same, so the two readings of one
cell cannot disagree about its clock.
"""
import itertools

from shtick.views.logic import Logic

MAX_STATES = 4096       # switch-level states explored per clock candidate


def floating_nets(cell, logic, nets, values):
    """Those of `nets` (not inputs) that no conducting device joins to a rail, with every
    gate at `values`: the nets that hold charge in that state."""
    parent = {}

    def find(a):
        while parent.get(a, a) != a:
            a = parent[a]
        return a
    for d in cell.devices:
        g = values.get(d.gate)
        if (d.kind == "n" and g == 1) or (d.kind == "p" and g == 0):
            ra, rb = find(d.drain), find(d.source)
            if ra != rb:
                parent[ra] = rb
    rails = {find(logic.vdd), find(logic.vss)}
    return {n for n in nets if find(n) not in rails and n not in logic.inputs}


class Clocked:
    NOT_SHAPE = "not clocked"       # no *.DYNAMIC, no input or no output
    NOT_ONE = "not clocked"         # not exactly one clock candidate

    def _search(self, cell):
        """Set cell, logic, nets, clock, edge, inputs, outputs; returns what `_candidate`
        found for the one (clock, active level) that qualifies, else ValueError."""
        self.cell = cell
        self.logic = lg = Logic(cell)
        if not cell.dynamic or not lg.outputs or not lg.inputs:
            raise ValueError(f"{cell.name}: {self.NOT_SHAPE}")
        self.nets = sorted({n for d in cell.devices for n in (d.drain, d.source, d.gate)})
        found = []
        for clk in lg.inputs:
            for active in (1, 0):
                r = self._candidate(clk, active)
                if r is not None:
                    found.append((clk, active, r))
        if len(found) != 1:
            raise ValueError(f"{cell.name}: {self.NOT_ONE} ({len(found)} clock candidates)")
        self.clock, active, r = found[0]
        self.edge = "rise" if active else "fall"
        self.inputs = [p for p in lg.inputs if p != self.clock]
        self.outputs = list(lg.outputs)
        return r

    def _candidate(self, clk, active):
        raise NotImplementedError

    def _explore(self, clk, active):
        """(data inputs, every data vector, the reached states or None) of a candidate."""
        data = [p for p in self.logic.inputs if p != clk]
        vecs = [dict(zip(data, b)) for b in itertools.product((0, 1), repeat=len(data))]
        return data, vecs, self._reached(clk, active, vecs)

    # -- switch level ------------------------------------------------------------------
    def _cycle(self, clk, active, vec, state):
        """Clock at its idle level with data `vec`, then the active edge: net values."""
        s = self.logic.evaluate({clk: 1 - active, **vec}, state)
        return self.logic.evaluate({clk: active, **vec}, s)

    @staticmethod
    def _key(s):
        return tuple(sorted((k, str(v)) for k, v in s.items()))

    def _reached(self, clk, active, vecs):
        """Every state after two or more cycles from the all-0 and all-1 seeds, each one
        checked as it is found (outputs at 0/1, held against every data vector with the
        clock at either level); None as soon as one fails or when the exploration does not
        close within MAX_STATES."""
        def second():          # lazily: a wrong candidate fails on its first states
            for seed in (0, 1):
                for u in vecs:
                    s = self._cycle(clk, active, u, {n: seed for n in self.nets})
                    for v in vecs:
                        yield self._cycle(clk, active, v, s)
        starts = second()
        todo, seen = [], {}
        while True:
            if not todo:
                s = next(starts, None)
                if s is None:
                    break
            else:
                s = todo.pop()
            k = self._key(s)
            if k in seen:
                continue
            if not self._holds(clk, active, vecs, s):
                return None
            seen[k] = s
            if len(seen) > MAX_STATES:
                return None
            todo += [self._cycle(clk, active, v, s) for v in vecs]
        return list(seen.values())

    def _holds(self, clk, active, vecs, s):
        lg = self.logic
        if any(s.get(o) not in (0, 1) for o in lg.outputs):
            return False
        # hold: every other vector, clock at the active then the idle level
        for w in vecs:
            h = lg.evaluate({clk: active, **w}, s)
            h2 = lg.evaluate({clk: 1 - active, **w}, h)
            if any(h.get(o) != s[o] or h2.get(o) != s[o] for o in lg.outputs):
                return False
        return True

    def floating(self, values):
        """Nets that no conducting path joins to a rail, with every gate at `values`
        (the nets that hold charge in that state)."""
        return floating_nets(self.cell, self.logic, self.nets, values)

    def vectors(self):
        """Every data vector {input: 0/1}, in counting order."""
        return [dict(zip(self.inputs, b))
                for b in itertools.product((0, 1), repeat=len(self.inputs))]
