"""The narrowest column order of a small cell, by exhaustive search (a benchmark only).

Every order of each row's fingers, each finger either way round, neighbours sharing their
diffusion wherever their nets meet (a break where they do not); the two rows aligned as the
planner aligns them (placement.columns.align). The layouts are routed narrowest first, each
at every slide against the Metal2 grid, by the planner's own router with the template's pin
access (plan.route.route); the first that routes is the narrowest cell any order of the
planner's kind gives. Fingers that look alike (gate, nets, width) are one: their orders are
the same layout. Only cells of at most MAX_DEVICES devices whose rows hold at most the
template's exhaustive_fingers ([plan]) each are searched (the orders grow as n! 2^n); a cell
with more is left out. The planner searches such rows in every order too (before its ranked
candidates, where narrower), so this benchmark holds it to what that search promises.
"""
from shtick.placement.columns import every_candidate, every_row_order
from shtick.plan import route as router
from shtick.plan.geometry import layout_columns
from shtick.plan.plan import long_gate, long_gate_candidates, sized_orders
from shtick.topology.euler import fingers
from shtick.topology.fold import fold

MAX_DEVICES = 6         # the benchmark's "small cell"


def searchable(cell, frame):
    """(folded cell, fingers) when the cell is small enough to search, else None."""
    if not cell.devices or len(cell.devices) > MAX_DEVICES:
        return None
    c = fold(cell, frame)
    fs = fingers(c, frame)
    if max(sum(f.kind == k for f in fs) for k in "pn") > frame.template["plan"]["exhaustive_fingers"]:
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
    pairs = sized_orders(frame, c, every_candidate(every_row_order([f for f in fs if f.kind == "p"]),
                                                   every_row_order([f for f in fs if f.kind == "n"])))
    if long_gate(frame, c):
        # a longer gate may also share a column with a finger of the other row, as the
        # planner's long-gate candidates do
        # (one base at a time: long_gate_candidates takes fingers in the same columns for
        # one candidate, whichever way round they sit)
        pairs = sized_orders(frame, c, [m for _, t in pairs
                                        for m in long_gate_candidates(frame, c, [t])])
    tried = 0
    for w, (cols, pb, nb) in pairs:
        for offset in range(0, frame.site, 4 * frame.grid):
            lay = layout_columns(frame, cols, pb, nb, c, offset=offset)
            if lay.width != w:
                break
            tried += 1
            if router.route(frame, lay, c, k) is not None:
                return {"width_nm": w, "orders": len(pairs), "routed_at": tried}
    return {"width_nm": None, "orders": len(pairs), "routed_at": tried}
