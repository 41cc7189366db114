"""The channel plan of one cell: placement + routes + the row frame, as JSON-ready data.

The plan is what the draw stage (a KLayout Ruby macro) turns into GDS; it is written beside
the GDS as CELL.plan.json so a designer can see which track and window each net took.
"""
import itertools
import re

from shtick.errors import ShtickError
from shtick.placement.columns import candidates, has_loop, loop_candidates, stage_candidates, stages
from shtick.plan.geometry import Shape, layout_columns, rail_of, Layout, column_lengths, device_lengths
from shtick.placement.columns import BREAK, Column, align, breaks_after
from shtick.topology.euler import Placed
from shtick.plan.route import BASE, _route, channel_feasible, route
from shtick.topology.euler import fingers

_ROLE = re.compile(r"^\*\.ROLE\s+(\w+)", re.M | re.I)
_SITES = re.compile(r"^\*\.SITES\s+(\d+)", re.M | re.I)


def role_of(cell):
    m = _ROLE.search(cell.text or "")
    return m.group(1).lower() if m else ("fill" if not cell.devices else "logic")


def frame_shapes(frame, width, role="logic"):
    """Rails, wells, implant, thick oxide and boundaries common to every cell of the row."""
    H, rh = frame.height, frame.rail_half
    out = [Shape("Metal1", (0, -rh, width, rh), "VSS"),
           Shape("Metal1", (0, H - rh, width, H + rh), "VDD"),
           Shape("NWell", (0, frame.nwell_y, width, H)),
           Shape("pSD", (0, frame.psd_y, width, H)) if role != "tap" else None,
           Shape("ThickGateOx", (0, 0, width, H)),
           Shape("prBoundary", (0, 0, width, H))]
    if frame.template["row"]["digibnd"]:
        out.append(Shape("DigiBnd", (0, 0, width, H)))
    return [s for s in out if s]


def tap_shapes(frame, width, cell):
    """Substrate tie (P+ in pSD) under VSS and NWell tie (N+) under VDD."""
    r, H = frame.r, frame.height
    x1, x2 = frame.edge, width - frame.edge
    # a tie is one contact high, taller where Activ would fall below its minimum area
    tie_h = frame.snap_up(max(r["Cnt_a"] + 2 * r["Cnt_c"], -(-r["Act_d"] * 1000 // max(1, x2 - x1))))
    out = []
    ys = {"VSS": max(r["TGO_a"], r["pSD_c"], r["Act_b"] // 2),
          "VDD": H - max(r["TGO_a"], r["NW_e1_dig"] if frame.template["row"]["digibnd"]
                         else r["NW_e1"]) - tie_h}
    if x2 - x1 < r["Cnt_a"] + 2 * r["Cnt_c"]:
        raise ShtickError("tap cell too narrow for a tie", cell=cell.name, rule="Cnt.c")
    for net, y in ys.items():
        y = frame.snap_up(y) if net == "VSS" else frame.snap_down(y)
        out.append(Shape("Activ", (x1, y, x2, y + tie_h), net))
        n = max(1, (x2 - x1 - 2 * r["Cnt_c"] + r["Cnt_b"]) // (r["Cnt_a"] + r["Cnt_b"]))
        used = n * r["Cnt_a"] + (n - 1) * r["Cnt_b"]
        cx = frame.snap_down(x1 + (x2 - x1 - used) // 2)
        for k in range(n):
            a = cx + k * (r["Cnt_a"] + r["Cnt_b"])
            out.append(Shape("Cont", (a, y + r["Cnt_c"], a + r["Cnt_a"], y + r["Cnt_c"] + r["Cnt_a"]), net))
        lo, hi = y + r["Cnt_c"] - r["M1_c1"], y + r["Cnt_c"] + r["Cnt_a"] + r["M1_c1"]
        if net == "VSS":
            out.append(Shape("Metal1", (cx - r["M1_c"], 0, cx + used + r["M1_c"], hi), net))
            out.append(Shape("pSD", (0, 0, width, frame.snap_up(y + tie_h + r["pSD_c"])), net))
        else:
            out.append(Shape("Metal1", (cx - r["M1_c"], lo, cx + used + r["M1_c"], H), net))
    return out


def plan_cell(cell, frame):
    role = role_of(cell)
    k = frame.template["pins"]["min_m2_access"]
    if role in ("fill", "tap"):
        m = _SITES.search(cell.text or "")
        sites = int(m.group(1)) if m else (2 if role == "tap" else 1)
        width = sites * frame.site
        shapes = frame_shapes(frame, width, role)
        if role == "tap":
            shapes += tap_shapes(frame, width, cell)
        return _plan_dict(cell, frame, width, shapes, {}, role)
    fs = fingers(cell, frame)
    pf = [f for f in fs if f.kind == "p"]
    nf = [f for f in fs if f.kind == "n"]
    tried = 0
    rails = {p for p in cell.pins if rail_of(frame, p, cell)} | {"VDD", "VSS"}
    staged, looped = [], False
    if len(stages(fs, rails)) >= frame.template["placement"]["stage_first"]:
        staged = stage_candidates(pf, nf, rails)
        looped = has_loop(fs, rails)
    # A stage-first cell whose stages drive each other in a loop (a divider's feedback) has a
    # net that runs back across a stage's Metal1 walls: it is laid out with bypass tracks
    # over the rows first. No other cell ever sees a bypass layout.
    tries = _layouts(frame, cell, loop_candidates(pf, nf, rails), [], bypass=True) \
        if looped else iter(())
    ranked = candidates(pf, nf)
    quick = iter(())
    if any(round(d.l * 1000) > frame.l for d in cell.devices):
        ranked = long_gate_candidates(frame, cell, ranked)
        # Long-gate cells have many more candidates (every pairing of a long column): each is
        # first tried once, unslid and without poly bars (a fast CP-SAT refusal), narrowest
        # first; only if none routes so are they searched in full, as every other cell is.
        quick = ((layout_columns(frame, *c, cell), c[0], False) for c in ranked)
    full = ((lay, cols, True) for lay, cols in _layouts(frame, cell, staged, ranked))
    for lay, cols, bars in itertools.chain(((a, b, True) for a, b in tries), quick, full):
        tried += 1
        routes = route(frame, lay, cell, k) if bars else _route(frame, lay, cell, k, None, False)
        if routes is not None:
            shapes = frame_shapes(frame, lay.width) + lay.shapes
            for o in routes.values():
                shapes += [Shape(BASE.get(sh.layer, sh.layer), sh.box, sh.net)
                           for sh in o["shapes"]]
            return _plan_dict(cell, frame, lay.width, shapes, routes, role, cols)
    raise ShtickError(f"no column order and track assignment routes this cell in channel tracks "
                      f"{frame.tracks} with {k} Metal2 access points per pin ({tried} tried)",
                      cell=cell.name, line=cell.line, path=cell.path, rule="channel capacity")


def long_gate_candidates(frame, cell, ranked):
    """Cells with a longer gate (a keeper, template devices.l_max): a column is as long as
    its longest gate, so a long finger alone in its column would leave the other row's
    length unused. Each long finger alone in its column may move to a column that holds
    only a finger of the other row, past columns holding nothing of its own row (its row's
    order and diffusion sharing stay as they were). The two fingers keep their own straight
    poly rectangles. Candidates are tried narrowest first; the unpaired ones stay behind as
    fall-backs. Cells without a longer gate never come here."""
    dl = device_lengths(frame, cell)
    out = []

    def long_alone(cols):
        for i, c in enumerate(cols):
            for row, other in (("n", "p"), ("p", "n")):
                pl = getattr(c, row)
                if pl and getattr(c, other) is None and dl.get(pl.finger.device, frame.l) > frame.l:
                    yield i, row, other

    def variants(cols):
        for i, row, other in long_alone(cols):
            for step in (1, -1):
                j = i + step
                while 0 <= j < len(cols) and getattr(cols[j], row) is None:
                    if getattr(cols[j], other) is not None:
                        new = list(cols)
                        new[j] = Column(**{row: getattr(cols[i], row), other: getattr(cols[j], other)})
                        del new[i]
                        yield from variants(new)
                    j += step
        yield cols

    def row_seq(cols, row, brk):
        seq = []
        for c in cols:
            pl = getattr(c, row)
            if pl:
                seq.append(pl)
                if id(pl) in brk:
                    seq.append(BREAK)
        return seq

    def swaps(seq):
        """The row as placed, and with each long finger traded for a finger between the
        same two nets (the trail is the same; only which device sits where changes)."""
        yield seq
        for i, a in enumerate(seq):
            if a is BREAK or dl.get(a.finger.device, frame.l) <= frame.l:
                continue
            for j, b in enumerate(seq):
                if b is BREAK or j == i or {b.left, b.right} != {a.left, a.right} \
                        or dl.get(b.finger.device, frame.l) > frame.l:
                    continue
                new = list(seq)
                new[j] = Placed(a.finger, b.left, b.right)
                new[i] = Placed(b.finger, a.left, a.right)
                yield new

    def realigned(cols, pb, nb):
        yield cols, pb, nb
        pseq, nseq = row_seq(cols, "p", pb), row_seq(cols, "n", nb)
        for ps in swaps(pseq):
            for ns in swaps(nseq):
                if ps is pseq and ns is nseq:
                    continue
                yield align(ps, ns), breaks_after(ps), breaks_after(ns)

    seen, first = set(), None
    every = ((k, v, pb, nb) for k, cand in enumerate(ranked)
             for cols, pb, nb in realigned(*cand) for v in variants(cols))
    for k, v, pb, nb in every:
        key = tuple((c.p and c.p.finger, c.n and c.n.finger) for c in v)
        if key in seen or key[::-1] in seen:
            continue        # the same columns, or their mirror image
        seen.add(key)
        try:
            column_lengths(frame, v, cell)      # same-gate fingers of unequal length: skip
            w = layout_columns(frame, v, pb, nb, cell).width
        except ShtickError as e:
            first = first or e
            continue
        out.append((w, _through(v), len(v), k, len(out), (v, pb, nb)))
    if not out and first:
        raise first
    out.sort(key=lambda t: t[:5])
    return [t[-1] for t in out]


def _through(cols):
    """Columns a row's diffusion crosses without a gate of its own (a finger moved away from
    its neighbours leaves such a run): fewer first among equally wide candidates."""
    n = 0
    for row in ("p", "n"):
        at = [i for i, c in enumerate(cols) if getattr(c, row)]
        if at:
            n += (at[-1] - at[0] + 1) - len(at)
    return n


def _layouts(frame, cell, staged, ranked, bypass=False):
    """Layouts to try, in order. Sliding the columns within the cell's slack moves pins
    against the Metal2 grid. Stage-first candidates are tried narrowest first, all those of
    one width at one slide before the next slide; the others one candidate at a time.
    Bypass candidates are first checked once (at slide 0) with every option kind and no pin
    windows (route.channel_feasible); one that fails it is not tried at any slide."""
    slides = range(0, frame.site, 4 * frame.grid)
    feasible = {}

    def worth(i, extra):
        if not bypass:
            return True
        if (i, extra) not in feasible:
            feasible[i, extra] = channel_feasible(
                frame, layout_columns(frame, *staged[i], cell, offset=0, extra=extra,
                                      bypass=True), cell)
        return feasible[i, extra]
    for extra in range(3):
        widths = [layout_columns(frame, *c, cell, offset=0, extra=extra, bypass=bypass).width
                  for c in staged]
        for w in sorted(set(widths)):
            for offset in slides:
                for i in (i for i in range(len(staged)) if widths[i] == w):
                    if not worth(i, extra):
                        continue
                    lay = layout_columns(frame, *staged[i], cell, offset=offset, extra=extra,
                                         bypass=bypass)
                    if lay.width == w:
                        yield lay, staged[i][0]
        for cols, pb, nb in ranked:
            width = layout_columns(frame, cols, pb, nb, cell, offset=0, extra=extra).width
            for offset in slides:
                lay = layout_columns(frame, cols, pb, nb, cell, offset=offset, extra=extra)
                if lay.width != width:
                    break
                yield lay, cols


def _plan_dict(cell, frame, width, shapes, routes, role, cols=None):
    labels = []
    pins = []
    for net, o in sorted(routes.items()):
        if o["window"] is None:
            continue
        line = o["shapes"][-1]
        x = (o["window"][0] + o["window"][1]) // 2
        labels.append({"layer": "Metal1.text", "text": net, "x": x, "y": frame.track_y[o["track"]]})
        pins.append({"net": net, "layer": "Metal1.pin", "box": list(line.box), "track": o["track"],
                     "window": list(o["window"])})
    for net, y in (("VSS", 0), ("VDD", frame.height)):     # every cell carries both rails
        name = next((p for p in cell.pins if rail_of(frame, p, cell) == net), net)
        labels.append({"layer": "Metal1.text", "text": name, "x": width // 2, "y": y})
        rh = frame.rail_half
        pins.append({"net": name, "layer": "Metal1.pin", "box": [0, y - rh, width, y + rh],
                     "use": "POWER" if net == "VDD" else "GROUND"})
    # Dynamic nodes are named on TEXT (63/0), which the kit's LVS ignores, so our own deck
    # can find them in the GDS without turning them into LVS ports.
    for net in cell.dynamic:
        if net in routes and routes[net]["window"] is not None:
            continue        # a dynamic node that is also a pin is named by its pin label
        m1 = sorted(s.box for s in shapes if s.layer == "Metal1" and s.net == net)
        if m1:
            b = m1[0]
            labels.append({"layer": "TEXT", "text": net, "x": (b[0] + b[2]) // 2,
                           "y": (b[1] + b[3]) // 2})
    shapes_out = sorted(([s.layer, *s.box, s.net or ""] for s in shapes),
                        key=lambda s: (s[0], s[1:5], s[5]))
    return {
        "cell": cell.name, "role": role, "width_nm": width, "height_nm": frame.height,
        "site_nm": frame.site, "tracks": frame.tracks, "dynamic": list(cell.dynamic),
        "columns": [{"p": c.p and [c.p.finger.device, c.p.finger.gate, c.p.left, c.p.right],
                     "n": c.n and [c.n.finger.device, c.n.finger.gate, c.n.left, c.n.right]}
                    for c in (cols or [])],
        "routes": {n: {"track": o["track"], "window": o["window"]} for n, o in sorted(routes.items())},
        "pins": pins, "labels": labels, "shapes": shapes_out,
    }
