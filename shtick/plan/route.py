"""Channel routing by CP-SAT: one Metal1 track per net, one pin window per signal pin.

Each net gets candidate routes: a channel track, a line on it joining the net's terminals
(vertical Metal1 stubs from diffusion contacts, poly extensions and contacts for gates,
optionally a poly bar joining adjacent gate columns of the net), and for a signal pin a
window covering the template's number of Metal2 tracks. In the plan's last family a net
that is neither a pin nor dynamic may also reach a diffusion or two by Metal2 on a Metal2
track (_m2_stub), over other nets' Metal1, and a net that is not dynamic may leave the
Metal1 tracks altogether on a Metal2 trunk (_m2_trunks; a pin keeps a short line on a
channel track for its window), while every pin's window keeps its Metal2 tracks free, up
or down (_keeps). CP-SAT picks one route per net such that no two nets' shapes come closer
than the kit's spacings (Metal1, GatPoly, Cont, Metal2, Via1).
"""
import itertools

import numpy as np
from ortools.sat.python import cp_model

DET_LIMIT = 10.0     # CP-SAT deterministic time (work, not seconds) one solve may use
WALL_GUARD = 30      # x the deterministic limit: a wall-clock stop only for a hung solve
# Every solve of this process since the caller last cleared it: {"det_time", "status",
# "limit"} (shtick.build records them per cell in its report; tests/test_counts.py bounds them).
SOLVES = []
# Why the last _route found nothing: {"no_option": net} when a net had no route clear of
# the fixed shapes (no solve was made), {"status": ...} after a solve, {} on success.
LAST_FAIL = {}

from shtick.plan.geometry import Shape, bypass_tracks, rail_of

DEBUG = bool(__import__("os").environ.get("SHTICK_ROUTE_DEBUG"))
SPACING = {"Metal1": "M1_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal2": "Mn_b", "Via1": "V1_b"}
# different layers that still keep a distance: poly from Activ it does not gate (Gat.d),
# a contact on poly from Activ (Cnt.e)
CROSS = {("GatPoly", "Activ"): "Gat_d", ("ContPoly", "Activ"): "Cnt_e"}
# a contact on poly is drawn on Cont; the router keeps it apart to apply Cnt.e
BASE = {"ContPoly": "Cont", "Metal2Keep": "Metal2"}
# a pin's Metal2 access tracks, kept free of other nets' Metal2 (never drawn)
KEEP = {"Metal2Keep"}


def _rule(la, lb, r):
    ba, bb = BASE.get(la, la), BASE.get(lb, lb)
    if ba == bb:
        return r[SPACING[ba]] if ba in SPACING else None
    key = CROSS.get((la, lb)) or CROSS.get((lb, la))
    return r[key] if key else None


def bbox(shapes):
    return (min(s.box[0] for s in shapes), min(s.box[1] for s in shapes),
            max(s.box[2] for s in shapes), max(s.box[3] for s in shapes))


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _runs(cols):
    """Maximal runs of adjacent columns per gate net."""
    runs = {}
    for net in sorted({t.net for t in cols}):
        cs = sorted(t.column for t in cols if t.net == net)
        run = [cs[0]]
        for c in cs[1:]:
            if c == run[-1] + 1:
                run.append(c)
            else:
                runs.setdefault(net, []).append(run)
                run = [c]
        runs.setdefault(net, []).append(run)
    return runs


def contact_choices(run):
    """The columns of a run of adjacent gate columns where the router may put its poly
    contact: its middle, and its two ends when it has more than one column."""
    return [run[len(run) // 2]] if len(run) == 1 else [run[0], run[-1], run[len(run) // 2]]


def route_options(frame, lay, cell, net, terms, is_pin, k_access, bars=False, pin_bypass=False,
                  relaxed=False, edges=True, pin_trunks=True):
    r = frame.r
    L = frame.l
    lw = frame.line_w // 2
    sw = frame.stub_w // 2
    poly_half = r["Cnt_a"] // 2 + r["Cnt_d"]
    cont_half = r["Cnt_a"] // 2
    pad = cont_half + r["M1_c1"]
    via_ext = r["V1_a"] // 2 + r["V1_c1"]
    gates = [t for t in terms if t.kind == "gate"]
    diffs = [t for t in terms if t.kind == "diff"]
    by_col = {}
    for t in gates:
        by_col.setdefault(t.column, []).append(t)
    runs = _runs(gates)[net] if gates else []
    # contact column choices: one per run (bar) or every column (no bar)
    choices = [contact_choices(run) for run in runs]
    # (runs, contact column per run, bar y): bar y None puts each run's bar on the line
    groupings = [(runs, combo, None)
                 for combo in (itertools.islice(itertools.product(*choices), 12) if runs else [()])]
    if bars and len(runs) > 1:
        # One thin poly bar joins every gate column of the net at a y of its own, anywhere
        # in the channel: it passes beneath the Metal1 of nets whose P and N diffusions wall
        # the channel off, and between the poly of gates it crosses.
        cs = sorted(by_col)
        y_lo, y_hi = frame.track_y[frame.tracks[0]], frame.track_y[frame.tracks[-1]]
        step = frame.m1_pitch // 2
        groupings += [([cs], (c,), by) for by in range(y_lo, y_hi + 1, step) for c in cs]
    bar_half = -(-r["Gat_a"] // 2 // frame.grid) * frame.grid
    m2 = [frame.site // 2 + j * frame.m2_pitch for j in range(lay.width // frame.m2_pitch)]
    windows = [None]
    if is_pin and not relaxed:
        windows = [(m2[j], m2[j + k_access - 1]) for j in range(len(m2) - k_access + 1)
                   if m2[j] - via_ext >= (r["M1_b"] + 1) // 2
                   and m2[j + k_access - 1] + via_ext <= lay.width - (r["M1_b"] + 1) // 2]
    opts = []
    bypass = getattr(lay, "bypass", False)
    metal2 = lay.metal2
    memo = {}

    def once(fn, d, *rest):
        """A terminal's shapes for one line: the same for every grouping and window."""
        key = (fn, id(d), rest)
        got = memo.get(key)
        if got is None:
            got = memo[key] = fn(frame, d, *rest)
        return got
    for t, contacts in itertools.product(_tracks_for(frame, gates, is_pin, bypass), ("full", "single")):
        if contacts == "single" and not diffs:
            continue        # gate-only nets: the contact choice does not apply
        y = t * frame.m1_pitch
        # a line over a row reaches its gates by a Metal1 drop to a poly contact at the
        # channel's edge on that side (bypass layouts only; poly never enters a row)
        yc = _contact_y(frame, y) if bypass else y
        for groups, combo, by in groupings:
            shapes, xs = [], []
            bar_len = 0
            for run, cc in zip(groups, combo):
                s_, x_, bl = _gate_run(frame, lay, net, by_col, run, cc, y, yc, by, bar_half)
                shapes += s_
                xs += x_
                bar_len += bl
            # Metal2 stubs (the last family only, a non-pin net that is not dynamic): a
            # diffusion terminal or two reach the line by Metal2 on a Metal2 track, passing
            # over other nets' Metal1 lines
            up = [()]
            if metal2 and contacts == "single" and not is_pin and net not in cell.dynamic \
                    and t in frame.tracks:
                up += [(d,) for d in diffs] + list(itertools.combinations(diffs, 2))
            # each lifted terminal's Metal1 bar grown to its minimum area on both sides, or
            # on one; in a relaxation (no edges) bare, which every grown bar contains
            ways = [(lift, grow) for lift in up
                    for grow in itertools.product(("both", "left", "right") if edges else (None,),
                                                  repeat=len(lift))]
            for lift, grow in ways:
                sh, xl, extra = list(shapes), list(xs), 0
                for d in diffs:
                    if d in lift:
                        s_, x_ = once(_m2_stub, d, y, net, grow[lift.index(d)])
                        extra += frame.height
                    else:
                        s_, x_ = once(_diff_access, d, y, contacts, net), [d.x - sw, d.x + sw]
                    sh += s_
                    xl += x_
                for win in windows:
                    xw = list(xl)
                    if win:
                        xw += [win[0] - via_ext, win[1] + via_ext]
                    line = _line(frame, lay, net, xw, y, edges=edges)
                    if line is None:
                        continue
                    x1, x2 = min(xw), max(xw)
                    off_channel = 0 if t in frame.tracks else frame.height
                    fewer = frame.height // 2 if contacts == "single" and diffs else 0
                    for keep in _keeps(frame, win, metal2, y):
                        opts.append({"net": net, "track": t, "window": win,
                                     "shapes": sh + keep + [line],
                                     "cost": (x2 - x1) + abs(t - frame.tracks[0]) * 10
                                     + off_channel + fewer + bar_len + extra})
    if metal2 and net not in cell.dynamic and (pin_trunks or not is_pin):
        opts += _m2_trunks(frame, lay, net, diffs, by_col, runs, choices, bar_half,
                           windows if is_pin else (None,), edges)
    if bypass and not is_pin:
        opts += _doglegs(frame, lay, net, diffs, gates, bar_half, edges)
    if bypass and is_pin and pin_bypass:
        opts += _pin_bypass(frame, lay, net, diffs, gates, windows, bar_half, edges)
    return opts


def _pin_bypass(frame, lay, net, diffs, gates, windows, bar_half, edges=True):
    """Bypass layouts, last resort: a pin net that gates columns all along the cell (a
    divider's CLK) runs on a row's bypass track, where it crosses the stages' Metal1 walls
    beside the rail-side contacts; its gates take poly contacts at the channel's edge track
    on that side (a Metal1 drop each, as a bypass net's gates do). The pin is a short line
    on that edge track through one of those contacts, spanning its window of Metal2 access
    points, so the pin stays on a channel track."""
    r = frame.r
    sw = frame.stub_w // 2
    pad = r["Cnt_a"] // 2 + r["M1_c1"]
    via_ext = r["V1_a"] // 2 + r["V1_c1"]
    if not gates:
        return []
    by_col = {}
    for g in gates:
        by_col.setdefault(g.column, []).append(g)
    opts = []
    for side in ("n", "p"):
        y = bypass_tracks(frame)[side] * frame.m1_pitch
        yc = _contact_y(frame, y)
        edge = next(t for t in frame.tracks if frame.track_y[t] == yc)
        shapes, xs, drops = [], [], []
        for d in diffs:
            shapes += _diff_access(frame, d, y, "single", net)
            xs += [d.x - sw, d.x + sw]
        for run in _runs(gates)[net]:
            cc = run[len(run) // 2]
            s_, x_, _ = _gate_run(frame, lay, net, by_col, run, cc, y, yc, None, bar_half)
            shapes += s_
            xs += x_
            drops.append(lay.gate_x[cc] + frame.l // 2)
        line = _line(frame, lay, net, xs, y, edges)
        if line is None:
            continue
        if windows == [None]:       # relaxed: no pin window asked for
            opts.append({"net": net, "track": edge, "window": None, "shapes": shapes + [line],
                         "cost": line.box[2] - line.box[0] + 2 * frame.height})
            continue
        for xc in drops:
            for win in windows:
                if win is None or abs((win[0] + win[1]) // 2 - xc) > frame.m2_pitch:
                    continue
                pin = _line(frame, lay, net, [win[0] - via_ext, win[1] + via_ext,
                                              xc - pad, xc + pad], yc)
                if pin is None:
                    continue
                for keep in _keeps(frame, win, lay.metal2, yc):
                    opts.append({"net": net, "track": edge, "window": win,
                                 "shapes": shapes + keep + [line, pin],
                                 "cost": (line.box[2] - line.box[0]) + (pin.box[2] - pin.box[0])
                                 + 2 * frame.height})
    return opts


def _keeps(frame, win, metal2, y):
    """The ways a pin line at y may keep its window's Metal2 access tracks free of other
    nets' Metal2 (a list of shape lists, one per way): none without Metal2 or a window;
    else each access point's Metal2 pad and the track from it up to the cell's top edge,
    or the same down to its bottom edge (an access point needs one way out along its
    track, as our deck counts it)."""
    if not (metal2 and win):
        return [[]]
    h = frame.r["Mn_a"] // 2
    pad = frame.r["V1_a"] // 2 + frame.r["M2_c1"]
    xs = range(win[0], win[1] + 1, frame.m2_pitch)
    return [[Shape("Metal2Keep", (x - h, y - pad, x + h, frame.height), None) for x in xs],
            [Shape("Metal2Keep", (x - h, 0, x + h, y + pad), None) for x in xs]]


def m2_track(frame, x):
    """The x of the Metal2 track nearest x (tracks run through the site centres)."""
    j = (x - frame.site // 2 + frame.m2_pitch // 2) // frame.m2_pitch
    return frame.site // 2 + j * frame.m2_pitch


def _lift(frame, x, yc, net, grow="both"):
    """From a contact at (x, yc) up to Metal2: a Metal1 bar from the contact to the nearest
    Metal2 track, enclosing the contact and a Via1 there with their endcaps along x, grown
    to Metal1's minimum area on both sides, or on the one `grow` names (bare when `grow` is
    None, for a relaxation). Returns (the bar and the Via1, the Via1's x)."""
    r = frame.r
    h = r["Cnt_a"] // 2
    vh = r["V1_a"] // 2
    lw = frame.line_w // 2
    xm = m2_track(frame, x)
    bx1 = min(x - h - r["M1_c1"], xm - vh - r["V1_c1"])
    bx2 = max(x + h + r["M1_c1"], xm + vh + r["V1_c1"])
    need = -(-r["M1_d"] * 1000 // frame.line_w)         # Metal1 minimum area
    if bx2 - bx1 < need and grow:
        more = -(-(need - (bx2 - bx1)) // frame.grid) * frame.grid
        half = -(-more // 2 // frame.grid) * frame.grid
        bx1 -= {"both": half, "left": more, "right": 0}[grow]
        bx2 += {"both": half, "left": 0, "right": more}[grow]
    return [Shape("Metal1", (bx1, yc - lw, bx2, yc + lw), net),
            Shape("Via1", (xm - vh, yc - vh, xm + vh, yc + vh), net)], xm


def _m2_trunks(frame, lay, net, diffs, by_col, runs, choices, bar_half, windows=(None,),
               edges=True):
    """Metal2 trunks (the plan's last family, a net that is not dynamic): the net leaves
    the Metal1 tracks. Each terminal is lifted to Metal2 where it is (_lift: a diffusion by
    one contact as near the trunk as its Activ allows, a run of gate columns by its poly
    contact on the channel track nearest the trunk), a Metal2 drop on that Metal2 track runs
    to the trunk, and the trunk, a horizontal Metal2 line at the height of a Metal1 track,
    joins the drops, passing over every Metal1 of the cell. A signal pin (a window in
    `windows`) keeps a short Metal1 line on a channel track from the Metal2 track of its
    trunk's first or last drop, where a Via1 joins it to the trunk, out over its window of
    Metal2 access points just beyond; its access tracks are kept free, up or down, of every
    Metal2, its own too (an obstruction to whoever routes to the pin). A net that is not a
    pin is offered its first 12 combinations of gate contact columns, each with its Metal1
    bars grown on both sides, to the left or to the right; a pin its first, grown on both
    sides. Each Via1 is enclosed by its Metal2 with the endcap on both ends; Metal2 is grown
    to its minimum area. In a relaxation (no edges) the bars are bare and a pin has no line."""
    r = frame.r
    opts = []
    pin = windows != (None,) and windows != [None]
    grows = (None,) if not edges else ("both",) if pin else ("both", "left", "right")
    combos = list(itertools.islice(itertools.product(*choices), 1 if pin else 12)) if runs else [()]
    via_ext = r["V1_a"] // 2 + r["V1_c1"]
    ys = range(1, frame.height // frame.m1_pitch)
    k = len(range(windows[0][0], windows[0][1] + 1, frame.m2_pitch)) if pin else 0
    for t in ys:
        yt = t * frame.m1_pitch
        yc = _contact_y(frame, yt)
        for combo in combos:
            for grow in grows:
                shapes, vias = [], []
                for run, cc in zip(runs, combo):
                    s_, _, _ = _gate_run(frame, lay, net, by_col, run, cc, yc, yc, None, bar_half)
                    lift, xm = _lift(frame, lay.gate_x[cc] + frame.l // 2, yc, net, grow)
                    shapes += s_ + lift
                    vias.append((xm, yc))
                for d in diffs:
                    yd = min(max(yt, d.cmin), d.cmax)
                    h = r["Cnt_a"] // 2
                    lift, xm = _lift(frame, d.x, yd, net, grow)
                    shapes += [Shape("Cont", (d.x - h, yd - h, d.x + h, yd + h), net)] + lift
                    vias.append((xm, yd))
                if not pin:
                    m2, cost = _trunk(frame, lay, net, vias, yt, edges)
                    if m2 is not None:
                        opts.append({"net": net, "track": None, "window": None, "trunk": yt,
                                     "shapes": shapes + m2, "cost": cost})
                    continue
                xs = sorted({x for x, _ in vias})
                p = frame.m2_pitch
                ends = [(xs[0], (xs[0] - k * p, xs[0] - p)), (xs[-1], (xs[-1] + p, xs[-1] + k * p))]
                for tp, (xj, win) in itertools.product(frame.tracks, ends):
                    if win not in windows:
                        continue
                    yp = frame.track_y[tp]
                    m2, cost = _trunk(frame, lay, net, vias + [(xj, yp)], yt, edges)
                    line = _line(frame, lay, net, [xj - via_ext, xj + via_ext,
                                                   win[0] - via_ext, win[1] + via_ext], yp)
                    if m2 is None or line is None:
                        continue
                    vh = r["V1_a"] // 2
                    joint = Shape("Via1", (xj - vh, yp - vh, xj + vh, yp + vh), net)
                    for keep in _keeps(frame, win, True, yp):
                        if _clash_matrix(*_boxes(keep), *_boxes(m2), r).any():
                            continue        # the pin's own Metal2 over its access tracks
                        opts.append({"net": net, "track": tp, "window": win, "trunk": yt,
                                     "shapes": shapes + m2 + [joint] + keep + [line],
                                     "cost": cost + line.box[2] - line.box[0]})
    return opts


def _boxes(shapes):
    """Boxes and router layer ids of shapes, as _clash_matrix takes them."""
    return (np.array([s.box for s in shapes], dtype=np.int64).reshape(-1, 4),
            np.array([LAYER_IDS[s.layer] for s in shapes], dtype=np.int64))


def _trunk(frame, lay, net, vias, yt, edges=True):
    """The Metal2 of a trunk at yt joining Via1s at (x, y): a drop on each via's Metal2 track
    from the via (enclosed with the endcap, V1 size plus M2.c1, beyond it) to the trunk, and
    the trunk over the drops (past a via on the trunk itself by the endcap), lengthened to
    Metal2's minimum area into the cell. (None, None) where Metal2 would come nearer the
    cell's edge than half of Metal2's spacing. Returns (shapes, cost)."""
    r = frame.r
    vh, m2h = r["V1_a"] // 2, r["Mn_a"] // 2
    e2 = vh + r["M2_c1"]
    xs = sorted({x for x, _ in vias})
    ends = [e2 if any(x == xs[k] and y == yt for x, y in vias) else m2h for k in (0, -1)]
    x1, x2 = xs[0] - ends[0], xs[-1] + ends[1]
    drops = [(xm, yv) for xm, yv in sorted(set(vias)) if yv != yt]
    area = (x2 - x1) * r["Mn_a"] + sum(max(0, abs(yv - yt) + e2 - m2h) for _, yv in drops) * r["Mn_a"]
    edge = r["Mn_b"] // 2
    if edges and area < r["M2_d"] * 1000:
        more = -(-(r["M2_d"] * 1000 - area) // r["Mn_a"] // frame.grid) * frame.grid
        left = min(max(0, x1 - edge), -(-more // 2 // frame.grid) * frame.grid)
        x1, x2 = x1 - left, x2 + more - left
    if edges and (x1 < edge or x2 > lay.width - edge):
        return None, None
    shapes = [Shape("Metal2", (x1, yt - m2h, x2, yt + m2h), net)]
    for xm, yv in drops:
        shapes.append(Shape("Metal2", (xm - m2h, min(yv - e2, yt - m2h),
                                       xm + m2h, max(yv + e2, yt + m2h)), net))
    return shapes, 2 * (x2 - x1) + sum(abs(yv - yt) for _, yv in drops) + len(vias) * frame.height


def _m2_stub(frame, d, y, net, grow="both"):
    """A diffusion terminal reaching the line at y by Metal2: one contact as near the line
    as the Activ allows, a Metal1 bar from it to the nearest Metal2 track, Via1 there, Metal2
    on the track to the line and Via1 onto the line (Metal2 grown to its minimum area; the
    bar to Metal1's, on both sides or on the one `grow` names; neither when `grow` is None,
    for a relaxation). Returns (shapes, the line's x extent over the Via1)."""
    r = frame.r
    h = r["Cnt_a"] // 2
    vh = r["V1_a"] // 2
    yc = min(max(y, d.cmin), d.cmax)
    lift, xm = _lift(frame, d.x, yc, net, grow)
    m2h = r["Mn_a"] // 2
    y1, y2 = min(yc, y) - vh - r["M2_c1"], max(yc, y) + vh + r["M2_c1"]
    need = -(-r["M2_d"] * 1000 // r["Mn_a"])
    if y2 - y1 < need and grow:
        more = -(-(need - (y2 - y1)) // 2 // frame.grid) * frame.grid
        y1, y2 = y1 - more, y2 + more
    shapes = [Shape("Cont", (d.x - h, yc - h, d.x + h, yc + h), net), *lift,
              Shape("Metal2", (xm - m2h, y1, xm + m2h, y2), net),
              Shape("Via1", (xm - vh, y - vh, xm + vh, y + vh), net)]
    return shapes, [xm - vh - r["V1_c1"], xm + vh + r["V1_c1"]]


def _contact_y(frame, y):
    """Where a gate's poly contact sits for a line at y: on the line in the channel, else at
    the channel's edge track on the line's side."""
    lo, hi = frame.track_y[frame.tracks[0]], frame.track_y[frame.tracks[-1]]
    return min(max(y, lo), hi)


def _gate_run(frame, lay, net, by_col, run, cc, y, yc, by, bar_half):
    """Poly, poly contact (at yc) and, off the channel, the Metal1 drop to the line at y for
    one run of adjacent gate columns of a net. Returns (shapes, line x extents, bar length)."""
    r, L = frame.r, frame.l
    poly_half = r["Cnt_a"] // 2 + r["Cnt_d"]
    cont_half = r["Cnt_a"] // 2
    pad = cont_half + r["M1_c1"]
    sw = frame.stub_w // 2
    shapes = []
    bar_len = 0
    bh = poly_half if by is None else bar_half
    yb = yc if by is None else by
    if len(run) > 1:
        bar_len += lay.gate_x[run[-1]] - lay.gate_x[run[0]]
    for c in run:
        x1 = lay.gate_x[c]
        lo, hi = (min(yb - bh, yc - poly_half), max(yb + bh, yc + poly_half)) \
            if c == cc else (yb - bh, yb + bh)
        if len(run) == 1:
            lo, hi = yc - poly_half, yc + poly_half
        for g in by_col[c]:
            if g.row == "p":
                shapes.append(Shape("GatPoly", (x1, lo, x1 + L, g.y), net))
            elif g.row == "n":
                shapes.append(Shape("GatPoly", (x1, g.y, x1 + L, hi), net))
    if len(run) > 1:
        shapes.append(Shape("GatPoly", (lay.gate_x[run[0]], yb - bh,
                                        lay.gate_x[run[-1]] + L, yb + bh), net))
    xc = lay.gate_x[cc] + L // 2
    shapes.append(Shape("ContPoly", (xc - cont_half, yc - cont_half, xc + cont_half,
                                     yc + cont_half), net))
    if yc == y:
        return shapes, [xc - pad, xc + pad], bar_len
    shapes.append(Shape("Metal1", (xc - sw, min(y, yc - pad), xc + sw, max(y, yc + pad)), net))
    return shapes, [xc - sw, xc + sw], bar_len


def _line(frame, lay, net, xw, y, edges=True):
    """The horizontal Metal1 line at y over the x extents xw (lengthened to M1.d), or None
    if it would come too near the cell's edge. edges=False, for a relaxation: the bare line
    over xw, anywhere (every line the router may draw over xw contains it)."""
    r = frame.r
    lw = frame.line_w // 2
    x1, x2 = min(xw), max(xw)
    line = Shape("Metal1", (x1, y - lw, x2, y + lw), net)
    if not edges:
        return line
    # Metal1 min area: lengthen a short line symmetrically
    if (x2 - x1) * 2 * lw < r["M1_d"] * 1000:
        need = -(-r["M1_d"] * 1000 // (2 * lw))
        grow = -(-(need - (x2 - x1)) // 2 // frame.grid) * frame.grid + frame.grid
        line = Shape("Metal1", (x1 - grow, y - lw, x2 + grow, y + lw), net)
    if line.box[0] < (r["M1_b"] + 1) // 2 or line.box[2] > lay.width - (r["M1_b"] + 1) // 2:
        return None
    return line


def _doglegs(frame, lay, net, diffs, gates, bar_half, edges=True):
    """Bypass layouts: a non-pin net split at one of its diffusion terminals into two lines,
    one on a row's bypass track and one on a channel track; the split terminal's stub joins
    both. Each side's gate columns take the side's line (a run of adjacent columns shares
    one contact)."""
    r = frame.r
    sw = frame.stub_w // 2
    terms = diffs + gates
    if len(terms) < 3 or not diffs:
        return []
    by = bypass_tracks(frame)
    outer = sorted(set(by.values()))
    opts = []
    for s in diffs:
        left = [t for t in terms if t.x <= s.x]
        right = [t for t in terms if t.x >= s.x]
        if len(left) < 2 or len(right) < 2:
            continue
        for t1, t2 in [(a, b) for a in outer for b in frame.tracks] + \
                [(a, b) for a in frame.tracks for b in outer]:
            shapes, ok, length = [], True, 0
            ys = (t1 * frame.m1_pitch, t2 * frame.m1_pitch)
            # the split terminal: one contact nearest the row-side line, a stub to both
            near = min(ys, key=lambda y: abs(min(max(y, s.cmin), s.cmax) - y))
            shapes += _diff_access(frame, s, near, "single", net,
                                   also=ys[1] if near == ys[0] else ys[0])
            lines = []
            for side, y in ((left, ys[0]), (right, ys[1])):
                xs = [s.x - sw, s.x + sw]
                yc = _contact_y(frame, y)
                for d in side:
                    if d is not s and d.kind == "diff":
                        shapes += _diff_access(frame, d, y, "single", net)
                        xs += [d.x - sw, d.x + sw]
                sg = [g for g in side if g.kind == "gate"]
                if sg:
                    cols = {}
                    for g in sg:
                        cols.setdefault(g.column, []).append(g)
                    for run in _runs(sg)[net]:
                        s_, x_, _ = _gate_run(frame, lay, net, cols, run, run[len(run) // 2],
                                              y, yc, None, bar_half)
                        shapes += s_
                        xs += x_
                line = _line(frame, lay, net, xs, y, edges)
                if line is None:
                    ok = False
                    break
                lines.append(line)
                length += line.box[2] - line.box[0]
            if not ok:
                continue
            opts.append({"net": net, "track": t2 if t2 in frame.tracks else t1, "window": None,
                         "dogleg": [t1, t2], "shapes": shapes + lines,
                         "cost": length + 2 * frame.height})
    return opts


def _diff_access(frame, d, y, contacts, net, also=None):
    """Contacts on a diffusion terminal and the Metal1 stub from them to the line at y (and
    on to a second line at `also`, for a dogleg's split terminal)."""
    r = frame.r
    sw, lw = frame.stub_w // 2, frame.line_w // 2
    if contacts == "full":
        strip = list(d.full)
        end = d.y
    else:
        # one contact, as near the line as the Activ allows
        yc = min(max(y, d.cmin), d.cmax)
        h = r["Cnt_a"] // 2
        strip = [Shape("Cont", (d.x - h, yc - h, d.x + h, yc + h), net),
                 Shape("Metal1", (d.x - sw, yc - h - r["M1_c1"], d.x + sw, yc + h + r["M1_c1"]), net)]
        end = yc
    y1, y2 = min(end, y - lw), max(end, y + lw)
    if also is not None:
        y1, y2 = min(y1, also - lw), max(y2, also + lw)
    return strip + [Shape("Metal1", (d.x - sw, y1, d.x + sw, y2), net)]


def _tracks_for(frame, gates, is_pin, bypass=False):
    """Pins stay on the declared channel tracks. Other nets may also run over the rows,
    where no Activ or contact is in the way (the clash check decides): a gate reaches such
    a track only on its own side, since poly crossing the other row's Activ is a device.
    In a bypass layout the other nets take the channel tracks and each row's bypass track,
    which their gates reach by a Metal1 drop."""
    if is_pin:
        return list(frame.tracks)
    if bypass:
        by = bypass_tracks(frame)
        return sorted(set(frame.tracks) | {by["n"], by["p"]})
    inner = range(1, frame.height // frame.m1_pitch)
    kinds = {g.row for g in gates}
    out = []
    for t in inner:
        y = t * frame.m1_pitch
        if "pn" in kinds and not (frame.n_top < y < frame.p_bot):
            continue
        if "p" in kinds and y >= frame.p_bot:
            continue
        if "n" in kinds and y <= frame.n_top:
            continue
        out.append(t)
    return out


def coupling_bound(frame):
    """The template's bound on a dynamic node running beside a foreign net (our deck checks
    the same bound on the drawn cell)."""
    d = frame.template["dynamic"]
    return d["coupling_gap_tracks"] * frame.m1_pitch, round(d["coupling_max_run_um"] * 1000)


LAYER_IDS = {la: k for k, la in enumerate(("Metal1", "GatPoly", "Cont", "ContPoly", "Activ",
                                           "Metal2", "Via1", "Metal2Keep"))}
_RULES = [None, None]


def _rule_matrix(r):
    """The spacing (nm) every pair of the router's layers keeps, from the kit's rules
    (_rule), as an array over LAYER_IDS; -1 where two layers keep none. Kept for the last
    rule set seen: the router asks for it for every pair of nets."""
    if _RULES[0] is not r:
        m = np.full((len(LAYER_IDS), len(LAYER_IDS)), -1.0)
        for la, i in LAYER_IDS.items():
            for lb, j in LAYER_IDS.items():
                d = _rule(la, lb, r)
                if d is not None:
                    m[i, j] = d
        _RULES[:] = [r, m]
    return _RULES[1]


class _Pool:
    """A net's route options as an incidence matrix over its distinct shapes: the router
    judges shape against shape once, then every option pair by matrix products."""

    def __init__(self, opts):
        index, seen, boxes, layers, rows = {}, {}, [], [], []
        for o in opts:
            row = {}
            for sh in o["shapes"]:
                j = seen.get(id(sh))        # options share their terminals' shape objects
                if j is None:
                    k = (sh.layer, tuple(sh.box))
                    j = index.get(k)
                    if j is None:
                        j = index[k] = len(boxes)
                        boxes.append(sh.box)
                        layers.append(sh.layer)
                    seen[id(sh)] = j
                row[j] = row.get(j, 0) + 1
            rows.append(row)
        self.boxes = np.array(boxes, dtype=np.int64).reshape(-1, 4)
        self.layers = layers
        self.layer_ids = np.array([LAYER_IDS[la] for la in layers], dtype=np.int64)
        # integer matrices: numpy multiplies them itself, one thread, exactly
        self.count = np.zeros((len(opts), len(boxes)), dtype=np.int64)  # a shape's multiplicity
        at = [(i, k, c) for i, row in enumerate(rows) for k, c in row.items()]
        if at:
            i, k, c = np.array(at, dtype=np.int64).T
            self.count[i, k] = c
        self.bb = np.array([o["bb"] for o in opts], dtype=np.int64).reshape(-1, 4)
        self._holders = None

    def holding(self):
        """(holders, holder_id): the distinct sets of options that hold a shape, and each
        shape's set as an index into them (made when first asked for)."""
        if self._holders is None:
            holders, ids = [], np.zeros(self.count.shape[1], dtype=np.int64)
            if self.count.size:
                packed = np.packbits(self.count.T != 0, axis=1)
                keys = np.ascontiguousarray(packed).view(f"V{packed.shape[1]}").reshape(-1)
                _, first, inv = np.unique(keys, return_index=True, return_inverse=True)
                holders = [tuple(np.nonzero(self.count[:, k])[0].tolist()) for k in first]
                ids = inv.reshape(-1)
            self._holders = (holders, ids)
        return self._holders


def _gaps(a, b):
    """dx, dy between every box of a (rows) and of b (columns), 0 where they overlap."""
    dx = np.maximum(np.maximum(b[None, :, 0] - a[:, None, 2], a[:, None, 0] - b[None, :, 2]), 0)
    dy = np.maximum(np.maximum(b[None, :, 1] - a[:, None, 3], a[:, None, 1] - b[None, :, 3]), 0)
    return dx, dy


def _near(dx, dy):
    """The distance of two boxes: Euclidean at a corner, else the larger of dx, dy."""
    return np.where((dx > 0) & (dy > 0), np.hypot(dx, dy), np.maximum(dx, dy))


def conflicts(pa, pb, r, watch, c_gap, c_max, sc=None):
    """(i, j) of every option pair of two nets that cannot coexist, in row order: a shape
    of one within the kit's spacing of a shape of the other (_shape_clash, or `sc` when the
    caller has it), or, for a dynamic node, Metal1 of the two running side by side, closer
    than the template's gap, for longer in total than its bound (the sum over Metal1 shape
    pairs of their overlapping projections)."""
    if not len(pa.bb) or not len(pb.bb):
        return []
    if sc is None:
        sc = _shape_clash(pa, pb, r)
    bad = pa.count @ sc.astype(np.int64) @ pb.count.T > 0
    if watch:
        near = _near(*_gaps(pa.bb, pb.bb))
        ia = np.flatnonzero(pa.layer_ids == LAYER_IDS["Metal1"])
        ib = np.flatnonzero(pb.layer_ids == LAYER_IDS["Metal1"])
        A, B = pa.boxes[ia], pb.boxes[ib]
        ox = np.minimum(A[:, None, 2], B[None, :, 2]) - np.maximum(A[:, None, 0], B[None, :, 0])
        oy = np.minimum(A[:, None, 3], B[None, :, 3]) - np.maximum(A[:, None, 1], B[None, :, 1])
        run = np.where((ox > 0) & (-oy >= 0) & (-oy < c_gap), ox,
                       np.where((oy > 0) & (-ox >= 0) & (-ox < c_gap), oy, 0))
        total = pa.count[:, ia] @ run.astype(np.int64) @ pb.count[:, ib].T
        bad |= (near < c_gap) & (total > c_max)
    return list(zip(*(x.tolist() for x in np.nonzero(bad))))


def clear_of_fixed(opts, fixed, r):
    """The options none of whose shapes comes within the kit's spacing of a fixed shape of
    another net: every shape against every fixed shape at once, then per option by its
    shapes."""
    if not opts or not fixed:
        return list(opts)
    pool = _Pool(opts)
    boxes = np.array([sh.box for sh in fixed], dtype=np.int64).reshape(-1, 4)
    ids = np.array([LAYER_IDS.get(sh.layer, -1) for sh in fixed], dtype=np.int64)
    bad_shape = _clash_matrix(pool.boxes, pool.layer_ids, boxes, ids, r).any(axis=1)
    bad = pool.count @ bad_shape.astype(np.int64) > 0
    return [o for o, b in zip(opts, bad) if not b]


def _clash_matrix(boxes_a, ids_a, boxes_b, ids_b, r):
    """Every box of a against every box of b: True where two keep less than the spacing
    their layers' rule asks (overlapping or touching counts; at a corner the Euclidean
    distance). A layer id of -1 is one no rule names: never a clash. Boxes are compared
    only layer against layer where a rule joins the two (_layer_clash)."""
    out = np.zeros((len(ids_a), len(ids_b)), dtype=bool)
    m = _rule_matrix(r)
    at_a = {i: np.flatnonzero(ids_a == i) for i in np.unique(ids_a).tolist() if i >= 0}
    at_b = {j: np.flatnonzero(ids_b == j) for j in np.unique(ids_b).tolist() if j >= 0}
    for i, ra in at_a.items():
        for j, cb in at_b.items():
            if m[i, j] >= 0:
                out[np.ix_(ra, cb)] = _layer_clash(boxes_a[ra], boxes_b[cb], m[i, j])
    return out


def _layer_clash(a, b, d):
    """Every box of a against every box of b kept d apart (_clash_matrix)."""
    dx, dy = _gaps(a, b)
    side = ((dx == 0) | (dy == 0)) & (dx < d) & (dy < d)
    corner = (dx > 0) & (dy > 0) & (np.hypot(dx, dy) < d)
    return side | corner


def _shape_clash(pa, pb, r):
    """Shape against shape of two nets' option pools (_clash_matrix)."""
    return _clash_matrix(pa.boxes, pa.layer_ids, pb.boxes, pb.layer_ids, r)


class _Holds:
    """One literal per distinct set of a net's options that hold some shape: true exactly
    when the chosen option is in the set (one option per net is chosen, so the literal is
    the set's sum). Made once per set, whatever number of clashes name it."""

    def __init__(self, model, var):
        self.model, self.var, self.lits, self.nots = model, var, {}, {}

    def __call__(self, net, pool, h):
        key = (net, h)
        if key not in self.lits:
            members = pool.holding()[0][h]
            if len(members) == 1:
                self.lits[key] = self.var[net, members[0]]
            else:
                x = self.model.NewBoolVar(f"{net}_h{h}")
                self.model.add(x == sum(self.var[net, i] for i in members))
                self.lits[key] = x
            self.nots[key] = self.lits[key].Not()
        return self.lits[key]

    def negated(self, net, pool, hs):
        """The negations of the literals of a net's sets hs."""
        nots = self.nots
        for h in hs:
            if (net, h) not in nots:
                self(net, pool, h)
        return [nots[net, h] for h in hs]


def _shape_constraints(model, pa, pb, r, watch, c_gap, c_max, nots, a, b, holds):
    """The same conflicts as conflicts(), stated per clashing shape pair instead of per option
    pair: the options holding shape s of one net and those holding shape t of the other are
    not both chosen (their sets' literals, _Holds). One constraint per distinct pair of
    option sets; far fewer than option pairs. A dynamic node's coupling bound stays pairwise."""
    if not len(pa.bb) or not len(pb.bb):
        return
    sc = _shape_clash(pa, pb, r)
    s, t = np.nonzero(sc)
    (_, ida), (hsb, idb) = pa.holding(), pb.holding()
    pairs = np.unique(ida[s] * len(hsb) + idb[t])
    ha, hb = np.divmod(pairs, len(hsb))
    cut = np.flatnonzero(np.diff(ha)) + 1
    # a set of one net chosen rules out every set of the other it clashes with
    for h, group in zip(ha[np.r_[0, cut]].tolist() if len(ha) else [], np.split(hb, cut)):
        model.add_bool_and(holds.negated(b, pb, group.tolist())).only_enforce_if(holds(a, pa, h))
    if watch:
        clash = pa.count @ sc.astype(np.int64) @ pb.count.T > 0
        for i, j in conflicts(pa, pb, r, True, c_gap, c_max, sc):
            if not clash[i, j]:
                model.add_bool_or([nots[a, i], nots[b, j]])


def rail_shapes(frame, width):
    rh = frame.rail_half
    return [Shape("Metal1", (0, -rh, width, rh), "VSS"),
            Shape("Metal1", (0, frame.height - rh, width, frame.height + rh), "VDD")]


def route(frame, lay, cell, k_access, time_limit=None):
    """Pick one route per net; None if the channel cannot hold them. Poly bars that pass
    under walls of Metal1 are offered only when the cell cannot be routed without them.
    A layout of the Metal2 family (the last resort) is offered every option kind at once,
    but a pin its Metal2 trunk only when it does not route without."""
    if lay.metal2:
        for pin_trunks in (False, True):
            got = _route(frame, lay, cell, k_access, time_limit, True, pin_bypass=lay.bypass,
                         pin_trunks=pin_trunks)
            if got is not None:
                return got
        return None
    first = _route(frame, lay, cell, k_access, time_limit, False)
    if first is not None:
        return first
    gate_nets = {}
    for t in lay.terminals:
        if t.kind == "gate":
            gate_nets.setdefault(t.net, set()).add(t.column)
    if any(len(_runs([t for t in lay.terminals if t.kind == "gate" and t.net == n])[n]) > 1
           for n in gate_nets):     # else no net has two gate runs: a bar changes nothing
        second = _route(frame, lay, cell, k_access, time_limit, True)
        if second is not None:
            return second
    if not lay.bypass:
        return None
    # a bypass layout that still does not route: its pins may run on a bypass track too
    return _route(frame, lay, cell, k_access, time_limit, False, pin_bypass=True)


def relaxed_infeasible(frame, lay, cell):
    """True only when one solve proves that no slide of this column order can route: every
    option kind (poly bars) offered, no pin asked for its window of Metal2 access points and
    no line kept from the cell's edges (what a slide changes), so every pass of route() at
    every slide is a restriction of this one. A solve stopped at its limit proves nothing."""
    res = _route(frame, lay, cell, 0, None, True, pin_bypass=lay.bypass, relaxed=True, edges=False)
    return res is None and (bool(LAST_FAIL.get("no_option")) or LAST_FAIL.get("status") == "INFEASIBLE")


def channel_feasible(frame, lay, cell, time_limit=None):
    """Bypass layouts: can the channel and the bypass tracks hold the cell's nets at all,
    every option kind offered (poly bars, pins on a bypass track) and no pin asked for its
    window of Metal2 access points? A relaxation of every pass of route() on this layout
    (a pin's window only lengthens its line); a candidate that fails it is not tried at its
    other slides, which only move the pins against the Metal2 grid."""
    return _route(frame, lay, cell, 0, time_limit, True, pin_bypass=True, relaxed=True) is not None


def _route(frame, lay, cell, k_access, time_limit, bars, pin_bypass=False, relaxed=False,
           edges=True, pin_trunks=True):
    LAST_FAIL.clear()
    r = frame.r
    terms = {}
    for t in lay.terminals:
        terms.setdefault(t.net, []).append(t)
    signal_pins = [p for p in cell.pins if not rail_of(frame, p, cell)]
    nets = sorted(set(terms) | set(signal_pins))
    for p in signal_pins:
        if p not in terms:
            return None
    fixed = {}
    for sh in lay.shapes + rail_shapes(frame, lay.width):
        fixed.setdefault(sh.net, []).append(sh)
    lone = [n for n in nets if len(terms[n]) < 2 and n not in signal_pins
            and terms[n][0].kind == "diff"]
    for net in lone:                        # nothing to join: its contacts stay as drawn
        fixed.setdefault(net, []).extend(terms[net][0].full)
    options = {}
    for net in nets:
        ts = terms[net]
        if net in lone:
            continue
        opts = route_options(frame, lay, cell, net, ts, net in signal_pins, k_access, bars,
                             pin_bypass, relaxed, edges, pin_trunks)
        for o in opts:
            o["bb"] = bbox(o["shapes"])
        opts = clear_of_fixed(opts, [sh for n2, fx in fixed.items() if n2 != net for sh in fx], r)
        if not opts:
            LAST_FAIL["no_option"] = net
            return None
        options[net] = opts
    model = cp_model.CpModel()
    var = {}
    for net, opts in options.items():
        vs = [model.NewBoolVar(f"{net}_{i}") for i in range(len(opts))]
        model.AddExactlyOne(vs)
        for i, v in enumerate(vs):
            var[net, i] = v
    names = sorted(options)
    dyn = set(cell.dynamic)
    c_gap, c_max = coupling_bound(frame)
    pools = {n: _Pool(options[n]) for n in names}
    nots = {k: v.Not() for k, v in var.items()}
    compact = relaxed or lay.compact
    holds = _Holds(model, var)
    for a, b in itertools.combinations(names, 2):
        watch = (a in dyn) != (b in dyn) or (a in dyn and b in dyn)
        if compact:
            _shape_constraints(model, pools[a], pools[b], r, watch, c_gap, c_max, nots, a, b, holds)
            continue
        for i, j in conflicts(pools[a], pools[b], r, watch, c_gap, c_max):
            model.add_bool_or([nots[a, i], nots[b, j]])
    model.Minimize(sum(o["cost"] * var[n, i] for n, opts in options.items()
                       for i, o in enumerate(opts)))
    solver = cp_model.CpSolver()
    if time_limit is None:              # the router's own limit, read when the solve starts
        time_limit = DET_LIMIT
    # The limit is CP-SAT's deterministic time (work done, not seconds passed), so a plan
    # never depends on how busy the machine is; the wall-clock limit only stops a hang.
    solver.parameters.max_deterministic_time = time_limit
    solver.parameters.max_time_in_seconds = WALL_GUARD * time_limit
    solver.parameters.num_workers = 1          # deterministic
    solver.parameters.random_seed = 0
    if lay.metal2:
        # The Metal2 family's models are wide and shallow (a thousand trunk options for a
        # pin, each kept from hundreds of others): CP-SAT's presolve and probing cost them
        # more than they save (and the presolve's work is not counted in the deterministic
        # time), and the family is the last resort: its first clean routing is taken.
        solver.parameters.cp_model_presolve = False
        solver.parameters.cp_model_probing_level = 0
        solver.parameters.stop_after_first_solution = True
    status = solver.Solve(model)
    SOLVES.append({"det_time": solver.deterministic_time, "status": solver.StatusName(status),
                   "limit": time_limit})
    if DEBUG:
        print("route:", solver.StatusName(status), {n: len(o) for n, o in options.items()})
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        LAST_FAIL["status"] = solver.StatusName(status)
        return None
    for net in lone:
        lay.shapes += terms[net][0].full
    return {net: opts[next(i for i in range(len(opts)) if solver.Value(var[net, i]))]
            for net, opts in options.items()}
