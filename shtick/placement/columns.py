"""Column order: line the PMOS and NMOS trails up so that shared gates share a poly column.

A row sequence is its trails in some order and orientation, with a break between trails
that do not meet on a common net. The two sequences are aligned (longest common run of gate
nets, by dynamic programming) so that a P and an N finger on the same gate net sit in one
column and share one straight poly rectangle. Candidates are ranked by column count and
breaks; the plan stage's CP-SAT router takes the first it can route.
"""
import itertools
from dataclasses import dataclass

import networkx as nx

from shtick.topology.euler import Placed, candidate_rows

BREAK = None


@dataclass
class Column:
    p: object = None   # Placed or None
    n: object = None


def row_sequences(chains, limit=24):
    """Orders of the trails (each already oriented); a break between non-meeting trails."""
    out = []
    orders = itertools.islice(itertools.permutations(range(len(chains))), limit)
    for order in orders:
        seq = []
        for i in order:
            c = chains[i]
            if seq and seq[-1] is not BREAK and seq[-1].right == c[0].left:
                seq.extend(c)
            else:
                if seq:
                    seq.append(BREAK)
                seq.extend(c)
        out.append(seq)
    return out


def align(pseq, nseq):
    """Columns for two sequences; matching gates share a column. Breaks stay in place."""
    pf = [x for x in pseq if x is not BREAK]
    nf = [x for x in nseq if x is not BREAK]
    P, N = len(pf), len(nf)
    best = [[0] * (N + 1) for _ in range(P + 1)]
    for i in range(P - 1, -1, -1):
        for j in range(N - 1, -1, -1):
            m = best[i + 1][j + 1] + 1 if pf[i].finger.gate == nf[j].finger.gate else -1
            best[i][j] = max(m, best[i + 1][j], best[i][j + 1])
    cols, i, j = [], 0, 0
    while i < P or j < N:
        if i < P and j < N and pf[i].finger.gate == nf[j].finger.gate \
                and best[i][j] == best[i + 1][j + 1] + 1:
            cols.append(Column(pf[i], nf[j])); i += 1; j += 1
        elif j >= N or (i < P and best[i + 1][j] >= best[i][j + 1]):
            cols.append(Column(pf[i], None)); i += 1
        else:
            cols.append(Column(None, nf[j])); j += 1
    return cols


def breaks_after(seq):
    """Set of fingers (by identity) that are followed by a break in their row."""
    out = set()
    for a, b in zip(seq, seq[1:]):
        if a is not BREAK and b is BREAK:
            out.add(id(a))
    return out


def candidates(p_fingers, n_fingers, limit=40, rows=candidate_rows):
    """Ranked (columns, p_breaks, n_breaks) candidates, fewest columns first; `rows` gives
    each row's trail covers (candidate_rows, or grouped_rows)."""
    found = []
    seen = set()
    for pch in rows(p_fingers):
        for pseq in row_sequences(pch):
            for nch in rows(n_fingers):
                for nseq in row_sequences(nch):
                    cols = align(pseq, nseq)
                    key = tuple((c.p and (c.p.finger, c.p.left), c.n and (c.n.finger, c.n.left))
                                for c in cols)
                    if key in seen:
                        continue
                    seen.add(key)
                    pb, nb = breaks_after(pseq), breaks_after(nseq)
                    found.append((len(cols) * 4 + len(pb) + len(nb), len(found), cols, pb, nb))
    found.sort(key=lambda t: (t[0], t[1]))
    return [(c, pb, nb) for _, _, c, pb, nb in found[:limit]]


def stages(fingers, rails):
    """Channel-connected groups of fingers (joined by a non-rail diffusion net), in signal
    order: a stage comes before the stages its outputs drive."""
    return _stages(fingers, rails)[0]


def has_loop(fingers, rails):
    """True if some stages drive each other in a loop (a divider's feedback)."""
    return _stages(fingers, rails)[1]


def _stages(fingers, rails):
    g = nx.Graph()
    g.add_nodes_from(range(len(fingers)))
    for i, f in enumerate(fingers):
        for j in range(i + 1, len(fingers)):
            if ({f.a, f.b} & {fingers[j].a, fingers[j].b}) - rails:
                g.add_edge(i, j)
    groups = [sorted(c) for c in nx.connected_components(g)]
    groups.sort()
    nets = [{n for i in grp for n in (fingers[i].a, fingers[i].b)} - rails for grp in groups]
    drives = nx.DiGraph()
    drives.add_nodes_from(range(len(groups)))
    for a in range(len(groups)):
        for b in range(len(groups)):
            if a != b and nets[a] & {fingers[i].gate for i in groups[b]}:
                drives.add_edge(a, b)
    cond = nx.condensation(drives)      # feedback (a divider's loop) keeps its stages together
    order = [m for c in nx.lexicographical_topological_sort(cond, key=lambda c: min(cond.nodes[c]["members"]))
             for m in sorted(cond.nodes[c]["members"])]
    loop = any(len(cond.nodes[c]["members"]) > 1 for c in cond)
    return [[fingers[i] for i in groups[k]] for k in order], loop


def stage_candidates(p_fingers, n_fingers, rails, per_stage=4, limit=40):
    """Candidates that place one stage after another, each stage aligned on its own. Cells
    of many stages (a TSPC flip-flop) route this way: each stage's output sits beside the
    stage it drives instead of interleaving with every other stage's diffusion."""
    groups = stages(list(p_fingers) + list(n_fingers), rails)
    per = [candidates([f for f in grp if f.kind == "p"], [f for f in grp if f.kind == "n"],
                      limit=per_stage) for grp in groups]
    return [_join([c[i] for c, i in zip(per, pick)])
            for pick in itertools.islice(_spread([len(c) for c in per]), limit)]


def loop_candidates(p_fingers, n_fingers, rails, per_stage=4, limit=40, beam=256):
    """Stage-first candidates for cells whose stages drive each other in a loop, ranked by
    how well each stage faces its neighbours (a beam search over the stages' orientations):
    +1 per row where a stage ends (right) on a diffusion net that gates a later stage, +1 per
    row where it starts (left) on one that gates an earlier stage (the loop's way back), +2
    where two neighbouring stages' facing columns share a gate net (one poly run joins them)."""
    groups = stages(list(p_fingers) + list(n_fingers), rails)
    per = [candidates([f for f in grp if f.kind == "p"], [f for f in grp if f.kind == "n"],
                      limit=per_stage) for grp in groups]
    gates = [{f.gate for f in grp} for grp in groups]
    fwd = [set().union(*gates[k + 1:]) for k in range(len(groups))]
    back = [set().union(*gates[:k]) for k in range(len(groups))]

    def own(k, cols):
        sc = 0
        for row in ("p", "n"):
            placed = [getattr(c, row) for c in cols if getattr(c, row)]
            if placed and placed[-1].right in fwd[k] - rails:
                sc += 1
            if placed and placed[0].left in back[k] - rails:
                sc += 1
        return sc

    def gate_nets(col):
        return {x.finger.gate for x in (col.p, col.n) if x}

    states = [(0, ())]
    for k, opts in enumerate(per):
        nxt = []
        for sc, combo in states:
            for j, (c, _, _) in enumerate(opts):
                add = own(k, c)
                if combo and gate_nets(per[k - 1][combo[-1]][0][-1]) & gate_nets(c[0]):
                    add += 2
                nxt.append((sc + add, combo + (j,)))
        nxt.sort(key=lambda t: (-t[0], t[1]))
        states = nxt[:beam]
    return [_join([per[k][j] for k, j in enumerate(combo)]) for _, combo in states[:limit]]


def _join(combo):
    """One candidate from a candidate per stage, stages left to right."""
    cols, pb, nb = [], set(), set()
    for c, p_b, n_b in combo:
        for row, brk in (("p", pb), ("n", nb)):
            last = next((getattr(x, row) for x in reversed(cols) if getattr(x, row)), None)
            first = next((getattr(x, row) for x in c if getattr(x, row)), None)
            if last is not None and not (first is not None and last.right == first.left):
                brk.add(id(last))       # no shared diffusion: break the Activ
        cols += c
        pb |= p_b
        nb |= n_b
    return cols, pb, nb


def _spread(sizes):
    """Index tuples (one per stage) in order of their sum: every stage gets varied early,
    not only the last one as in a plain product."""
    def walk(k, left):
        if k == len(sizes):
            if left == 0:
                yield ()
            return
        for i in range(min(left, sizes[k] - 1) + 1):
            for rest in walk(k + 1, left - i):
                yield (i,) + rest
    for total in range(sum(n - 1 for n in sizes) + 1):
        yield from walk(0, total)


def grouped_rows(fs):
    """Trail covers of one row in which every device's fingers sit side by side (one poly
    run per device, its internal nodes shared only with its neighbours in the stack): an
    Euler trail over the devices (one edge each), each device laid out as its fingers
    alternating between its two nets from the side the trail enters. An even finger count
    ends where it began, so the trail breaks there when the next device leaves from the
    other net."""
    from shtick.topology.euler import Finger, trails
    if not fs:
        return [[]]
    by_dev = {}
    for f in fs:
        by_dev.setdefault(f.device, []).append(f)
    heads = [group[0] for _, group in sorted(by_dev.items())]
    out, seen = [], set()
    for start in range(6):
        for flip in (False, True):
            chains = []
            for chain in trails(heads, start):
                if flip:
                    chain = [Placed(p.finger, p.right, p.left) for p in reversed(chain)]
                cur = []
                for p in chain:
                    at = p.left
                    if cur and cur[-1].right != at:
                        chains.append(cur)
                        cur = []
                    for f in sorted(by_dev[p.finger.device], key=lambda f: f.index):
                        nxt = f.b if at == f.a else f.a
                        cur.append(Placed(f, at, nxt))
                        at = nxt
                if cur:
                    chains.append(cur)
            key = tuple((p.finger.device, p.finger.index, p.left) for c in chains for p in c)
            if key not in seen:
                seen.add(key)
                out.append(chains)
    return out


def grouped_candidates(p_fingers, n_fingers, limit=40):
    """As candidates(), over grouped_rows: each device's fingers side by side."""
    return candidates(p_fingers, n_fingers, limit, rows=grouped_rows)


def look(p):
    """What a placed finger looks like in a layout (gate, left and right nets, width): fingers
    that look alike make the same layout."""
    return p.finger.gate, p.left, p.right, p.finger.w


def column_key(cols):
    """What a column order looks like (look() of each column's fingers)."""
    return tuple((x.p and look(x.p), x.n and look(x.n)) for x in cols)


def every_row_order(fs):
    """Every distinct sequence of a row's fingers: each order, each finger either way round,
    neighbours sharing their diffusion where their nets meet and a break where they do not.
    Fingers that look alike (gate, nets, width) give one sequence. Grows as n! 2^n: for
    rows of a few fingers only."""
    if not fs:
        return [[]]
    out, seen = [], set()
    for perm in itertools.permutations(fs):
        for flips in itertools.product((False, True), repeat=len(perm)):
            seq = []
            for f, flip in zip(perm, flips):
                p = Placed(f, f.b, f.a) if flip else Placed(f, f.a, f.b)
                if seq and seq[-1].right != p.left:
                    seq.append(BREAK)
                seq.append(p)
            key = tuple(None if p is BREAK else look(p) for p in seq)
            if key not in seen:
                seen.add(key)
                out.append(seq)
    return out


def every_candidate(p_orders, n_orders):
    """(columns, p_breaks, n_breaks) of every pair of the rows' orders (every_row_order),
    aligned as candidates() aligns them; pairs that give the same columns are one."""
    out, seen = [], set()
    for ps in p_orders:
        for ns in n_orders:
            cols = align(ps, ns)
            key = column_key(cols)
            if key not in seen:
                seen.add(key)
                out.append((cols, breaks_after(ps), breaks_after(ns)))
    return out
