"""What a cell computes, read from its transistors (switch-level evaluation).

Every input vector is applied; conducting devices (NMOS with gate 1, PMOS with gate 0) join
nets; a group holding VDD and not VSS is 1, VSS and not VDD is 0, both is X (a fight), neither
keeps its value (Z: a dynamic node). Static cells give a truth table per output, from which
a Liberty/Verilog function is written as a sum of products.
"""
import itertools

from shtick.plan.geometry import rail_of


class Logic:
    def __init__(self, cell):
        self.cell = cell
        self.vdd = next((p for p in cell.pins if cell.directions.get(p) == "P"
                         or p.upper() == "VDD"), "VDD")
        self.vss = next((p for p in cell.pins if cell.directions.get(p) == "G"
                         or p.upper() == "VSS"), "VSS")
        self.inputs = [p for p in cell.pins if cell.directions.get(p) == "I"]
        self.outputs = [p for p in cell.pins if cell.directions.get(p) == "O"]

    def evaluate(self, vector, previous=None):
        """Net values for an input vector {pin: 0/1}; previous values seed floating nets."""
        val = dict(previous or {})
        val.update(vector)
        val[self.vdd], val[self.vss] = 1, 0
        for _ in range(4 * len(self.cell.devices) + 4):
            parent = {}

            def find(a):
                while parent.get(a, a) != a:
                    a = parent[a]
                return a
            for d in self.cell.devices:
                g = val.get(d.gate, "X")
                if (d.kind == "n" and g == 1) or (d.kind == "p" and g == 0):
                    ra, rb = find(d.drain), find(d.source)
                    if ra != rb:
                        parent[ra] = rb
            groups = {}
            nets = {n for d in self.cell.devices for n in (d.drain, d.source, d.gate)}
            for n in nets | {self.vdd, self.vss}:
                groups.setdefault(find(n), set()).add(n)
            new = dict(val)
            for members in groups.values():
                hi, lo = self.vdd in members, self.vss in members
                v = "X" if hi and lo else 1 if hi else 0 if lo else None
                for n in members:
                    if n in vector or n in (self.vdd, self.vss):
                        continue
                    if v is not None:
                        new[n] = v
                    else:
                        new[n] = val.get(n, "Z")     # floating: holds its charge
            if new == val:
                return val
            val = new
        return val

    def truth_table(self):
        rows = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            vec = dict(zip(self.inputs, bits))
            # internal nets seeded all-0 and all-1: where both settle the same way (a tie's
            # diode-connected node), the output is determined; otherwise it holds charge (Z)
            nets = {n for d in self.cell.devices for n in (d.drain, d.source, d.gate)}
            seeds = [self.evaluate(vec, {n: s for n in nets}) for s in (0, 1)]
            outs = tuple(seeds[0].get(o, "Z") if seeds[0].get(o) == seeds[1].get(o) else "Z"
                         for o in self.outputs)
            rows.append((bits, outs))
        return rows

    def is_static(self):
        return all(all(x in (0, 1) for x in outs) for _, outs in self.truth_table())

    def function(self, output):
        """Liberty-syntax sum of products of `output` (static cells)."""
        k = self.outputs.index(output)
        ones = [bits for bits, outs in self.truth_table() if outs[k] == 1]
        if not self.inputs:
            return "1" if ones else "0"
        if not ones:
            return "0"
        if len(ones) == 2 ** len(self.inputs):
            return "1"
        terms = _minimise(ones, len(self.inputs))
        return "|".join("(" + "&".join(("" if b == "1" else "!") + self.inputs[i]
                                       for i, b in enumerate(t) if b != "-") + ")"
                        for t in terms)


def _minimise(ones, n):
    """Prime implicants (Quine-McCluskey) with a greedy cover; small cells only."""
    terms = {"".join(map(str, b)) for b in ones}
    primes = set()
    while terms:
        nxt, used = set(), set()
        for a, b in itertools.combinations(sorted(terms), 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                nxt.add(a[:diff[0]] + "-" + a[diff[0] + 1:])
                used |= {a, b}
        primes |= terms - used
        terms = nxt
    minterms = {"".join(map(str, b)) for b in ones}

    def covers(p, m):
        return all(c == "-" or c == d for c, d in zip(p, m))
    cover, left = [], set(minterms)
    for p in sorted(primes, key=lambda p: (-p.count("-"), p)):
        if any(covers(p, m) for m in left):
            cover.append(p)
            left -= {m for m in left if covers(p, m)}
    return cover


def arcs(cell):
    """Timing arcs of a static cell: (input, output, unateness), the same for Liberty and
    the Verilog specify block. An input is on an arc when flipping it alone can flip the
    output; the sense is positive/negative unate, or non_unate when both occur."""
    lg = Logic(cell)
    if not lg.inputs:
        return []
    table = dict(lg.truth_table())
    out = []
    for o_i, o in enumerate(lg.outputs):
        for i_i, i in enumerate(lg.inputs):
            senses = set()
            for bits, outs in table.items():
                if bits[i_i] == 0:
                    hi = bits[:i_i] + (1,) + bits[i_i + 1:]
                    a, b = outs[o_i], table[hi][o_i]
                    if a != b and a in (0, 1) and b in (0, 1):
                        senses.add("positive_unate" if b > a else "negative_unate")
            if senses:
                out.append((i, o, senses.pop() if len(senses) == 1 else "non_unate"))
    return out
