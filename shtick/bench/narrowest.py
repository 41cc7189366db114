"""The narrowest column order of a small cell, by exhaustive search (a benchmark only).

Every order of each row's fingers, each finger either way round, neighbours sharing their
diffusion wherever their nets meet (a break where they do not); the two rows aligned as the
planner aligns them (placement.columns.align). The layouts are routed narrowest first, each
at every slide against the Metal2 grid, by the planner's own router with the template's pin
access (plan.route.route); the first that routes is the narrowest cell any order of the
planner's kind gives. Fingers that look alike (gate, nets, width) are one: their orders are
the same layout. Only cells whose rows hold at most MAX_FINGERS fingers each are searched
(the orders grow as n! 2^n); a cell with more is left out, and said so.
"""
import itertools

from shtick.placement.columns import BREAK, align, breaks_after
from shtick.plan import route as router
from shtick.plan.geometry import layout_columns
from shtick.plan.plan import long_gate_candidates
from shtick.topology.euler import Placed, fingers
from shtick.topology.fold import fold

MAX_FINGERS = 4         # per row
MAX_DEVICES = 6         # the benchmark's "small cell"


def row_orders(fs):
    """Every distinct sequence (with breaks) of a row's fingers."""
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
            key = tuple(None if p is BREAK else (p.finger.gate, p.left, p.right, p.finger.w)
                        for p in seq)
            if key not in seen:
                seen.add(key)
                out.append(seq)
    return out


def searchable(cell, frame):
    """(folded cell, fingers) when the cell is small enough to search, else None."""
    if not cell.devices or len(cell.devices) > MAX_DEVICES:
        return None
    c = fold(cell, frame)
    fs = fingers(c, frame)
    if max(sum(f.kind == k for f in fs) for k in "pn") > MAX_FINGERS:
        return None
    return c, fs


def narrowest(cell, frame):
    """{"width_nm", "orders", "routed_at"}: the narrowest routable width over every order,
    the number of distinct layouts looked at, and how many were routed to find it; None
    when the cell is not searched (too many fingers) and width None when nothing routes."""
    got = searchable(cell, frame)
    if got is None:
        return None
    c, fs = got
    k = frame.template["pins"]["min_m2_access"]
    pairs, seen = [], set()
    for ps in row_orders([f for f in fs if f.kind == "p"]):
        for ns in row_orders([f for f in fs if f.kind == "n"]):
            cols = align(ps, ns)
            key = tuple((x.p and (x.p.finger.gate, x.p.left, x.p.right, x.p.finger.w),
                         x.n and (x.n.finger.gate, x.n.left, x.n.right, x.n.finger.w)) for x in cols)
            if key in seen:
                continue
            seen.add(key)
            pb, nb = breaks_after(ps), breaks_after(ns)
            try:
                w = layout_columns(frame, cols, pb, nb, c).width
            except Exception:       # an Activ step with no room: not a layout
                continue
            pairs.append((w, len(pairs), cols, pb, nb))
    pairs.sort(key=lambda t: t[:2])
    if any(round(d.l * 1000) > frame.l for d in c.devices):
        # a longer gate may also share a column with a finger of the other row, as the
        # planner's long-gate candidates do
        # (one base at a time: long_gate_candidates takes fingers in the same columns for
        # one candidate, whichever way round they sit)
        more = [m for t in pairs for m in long_gate_candidates(frame, c, [t[2:]])]
        pairs = sorted(((layout_columns(frame, *m, c).width, i, *m) for i, m in enumerate(more)),
                       key=lambda t: t[:2])
    tried = 0
    for w, _, cols, pb, nb in pairs:
        for offset in range(0, frame.site, 4 * frame.grid):
            lay = layout_columns(frame, cols, pb, nb, c, offset=offset)
            if lay.width != w:
                break
            tried += 1
            if router.route(frame, lay, c, k) is not None:
                return {"width_nm": w, "orders": len(pairs), "routed_at": tried}
    return {"width_nm": None, "orders": len(pairs), "routed_at": tried}
