"""The channel plan of one cell: placement + routes + the row frame, as JSON-ready data.

The plan is what the draw stage (a KLayout Ruby macro) turns into GDS; it is written beside
the GDS as CELL.plan.json so a designer can see which track and window each net took.
"""
import itertools
import re
from collections import Counter

from shtick.errors import NoPlanError, ShtickError
from shtick.placement.columns import (candidates, column_key, every_candidate, every_row_order,
                                      grouped_candidates, has_loop, loop_candidates,
                                      stage_candidates, stages)
from shtick.plan.geometry import (Shape, layout_columns, rail_of, Layout, column_lengths,
                                  columns_width, device_lengths)
from shtick.placement.columns import BREAK, Column, align, breaks_after
from shtick.topology.euler import Placed
from shtick.plan import route as _router
from shtick.plan.density import channel_demand
from shtick.plan.route import BASE, KEEP, _route, channel_feasible, route
from shtick.topology.euler import fingers
from shtick.topology.fold import fold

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
    """Substrate tie (P+ in pSD) under VSS and NWell tie (N+) under VDD, each within the
    row's rail-edge budget (frame.rail_budget): the substrate tie's pSD keeps its share from
    the VSS edge, so a tap may face any cell, or another tap at any site offset, across it;
    at the VDD edge the tap covers its whole width with pSD as every cell does, and its N+
    tie keeps pSD.d1 below that strip."""
    r, H = frame.r, frame.height
    x1, x2 = frame.edge, width - frame.edge
    # a tie is one contact high, taller where Activ would fall below its minimum area
    tie_h = frame.snap_up(max(r["Cnt_a"] + 2 * r["Cnt_c"], -(-r["Act_d"] * 1000 // max(1, x2 - x1))))
    # the VDD strip of pSD is as deep as pSD.a asks, deeper where a narrow tap's strip alone
    # would fall below pSD.k's area
    strip = frame.snap_up(max(frame.vdd_cover["pSD"], -(-r["pSD_k"] * 1000 // width)))
    psd_vss = frame.vss_keep["pSD"]
    out = []
    ys = {"VSS": max(r["TGO_a"], psd_vss + r["pSD_c"], frame.vss_keep["Activ"]),
          "VDD": H - max(r["TGO_a"], r["NW_e1_dig"] if frame.template["row"]["digibnd"]
                         else r["NW_e1"], strip + r["pSD_d1"], frame.vdd_keep["n_activ"],
                         frame.vdd_keep["Activ"]) - tie_h}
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
            out.append(Shape("pSD", (0, psd_vss, width, frame.snap_up(y + tie_h + r["pSD_c"])), net))
        else:
            out.append(Shape("Metal1", (cx - r["M1_c"], lo, cx + used + r["M1_c"], H), net))
            out.append(Shape("pSD", (0, H - strip, width, H)))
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
    original = cell
    cell = fold(cell, frame)        # stacks that need fingers: parallel copies of the stack
    fs = fingers(cell, frame)
    pf = [f for f in fs if f.kind == "p"]
    nf = [f for f in fs if f.kind == "n"]
    rails = {p for p in cell.pins if rail_of(frame, p, cell)} | {"VDD", "VSS"}
    staged, looped = [], False
    if len(stages(fs, rails)) >= frame.template["placement"]["stage_first"]:
        staged = stage_candidates(pf, nf, rails)
        looped = has_loop(fs, rails)
    # A stage-first cell whose stages drive each other in a loop (a divider's feedback) has a
    # net that runs back across a stage's Metal1 walls: it is laid out with bypass tracks
    # over the rows first. No other cell ever sees a bypass layout.
    tries = ((lay, cols, True, None, cell) for lay, cols, _ in
             _layouts(frame, cell, loop_candidates(pf, nf, rails), [], bypass=True)) \
        if looped else iter(())
    ranked = candidates(pf, nf)
    quick = iter(())
    if long_gate(frame, cell):
        ranked = long_gate_candidates(frame, cell, ranked)
        # Long-gate cells have many more candidates (every pairing of a long column): each is
        # first tried once, unslid and without poly bars (a fast CP-SAT refusal), narrowest
        # first; only if none routes so are they searched in full, as every other cell is.
        quick = ((layout_columns(frame, *c, cell), c[0], False, ("quick", n), cell)
                 for n, c in enumerate(ranked))
    if not staged and not looped and not long_gate(frame, cell) \
            and max(len(pf), len(nf)) <= frame.template["plan"]["exhaustive_fingers"]:
        ranked = every_order(frame, cell, pf, nf, ranked)
    search = Search(frame, cell)
    full = ((lay, cols, True, key, cell)
            for lay, cols, key in _layouts(frame, cell, staged, ranked, refused=search.refuses))
    grouped = iter(())
    if cell is not original:
        # Folded copies that do not route: the designer's devices as written, each device's
        # fingers side by side (its gate one poly run, its internal nodes shared with its
        # neighbours in the stack only), compared by LVS with the netlist as written.
        ofs = fingers(original, frame)
        gr = grouped_candidates([f for f in ofs if f.kind == "p"], [f for f in ofs if f.kind == "n"])
        grouped = ((lay, cols, True, ("grouped",) + key[1:], original)
                   for lay, cols, key in _layouts(frame, original, [], gr,
                                                  refused=lambda k: search.refuses(("grouped",) + k[1:])))
    # Last, for cells whose channel alone cannot hold their nets: the same orders with a
    # bypass track over each row (rail contacts kept to the rail side), as the divider's
    # loop is laid out.
    if looped:
        bypassed = iter(())
    else:
        bypassed = ((lay, cols, True, (name,) + key[1:], lc) for name, lc, cands in
                    (("bypass", cell, ranked),)
                    + ((("bypass grouped", original, gr),) if cell is not original else ())
                    for lay, cols, key in _layouts(
                        frame, lc, [], cands, bypass=True,
                        refused=lambda k, name=name: search.refuses((name,) + k[1:])))
    # Last of all, for cells whose nets cross in the channel in every order (a stub of one
    # net's diffusion would cut another net's line): the same orders, plain and with bypass
    # tracks, in which a net that is neither a pin nor dynamic may reach a diffusion by
    # Metal2 on a Metal2 track, over the other nets' Metal1 (route._m2_stub), and a net that
    # is not dynamic may leave the Metal1 tracks on a Metal2 trunk (route._m2_trunks).
    families = [("metal2", cell, staged, ranked, False)]
    if cell is not original:
        families.append(("metal2 grouped", original, [], gr, False))
    if not looped:
        families.append(("metal2 bypass", cell, [], ranked, True))
        if cell is not original:
            families.append(("metal2 bypass grouped", original, [], gr, True))
    lifted = ((lay, cols, True, (name,) + key, lc) for name, lc, st, cands, byp in families
              for lay, cols, key in _layouts(
                  frame, lc, st, cands, bypass=byp, metal2=True,
                  refused=lambda k, name=name: search.refuses((name,) + k)))
    # the fallbacks' router states its conflicts per shape pair: a smaller model, the same
    # answers (the first families, which every library cell routes in, keep theirs)
    fallbacks = _compact(itertools.chain(grouped, bypassed, lifted))
    for lay, cols, bars, key, lcell in itertools.chain(tries, quick, full, fallbacks):
        if not search.admit(lay, bars, key):
            if search.spent:
                break
            continue
        routes = route(frame, lay, cell, k) if bars else _route(frame, lay, cell, k, None, False)
        search.routed(routes, lay, key)
        if routes is not None:
            shapes = frame_shapes(frame, lay.width) + lay.shapes
            for o in routes.values():
                shapes += [Shape(BASE.get(sh.layer, sh.layer), sh.box, sh.net)
                           for sh in o["shapes"] if sh.layer not in KEEP]
            SEARCH.append(search.record())
            plan = _plan_dict(lcell, frame, lay.width, shapes, routes, role, cols)
            plan["folded"] = lcell is not original    # LVS compares with the folded schematic
            plan["bypass"] = bool(lay.bypass)
            plan["metal2"] = any(sh[0] == "Metal2" for sh in plan["shapes"])
            plan["trunks"] = sorted(n for n, o in routes.items() if "trunk" in o)
            return plan
    SEARCH.append(search.record())
    raise NoPlanError(search.why(k), cell=cell.name, line=cell.line, path=cell.path,
                      rule="channel capacity")


# Every cell's search since the caller last cleared it (shtick.build records it per cell).
SEARCH = []


class Search:
    """The plan's work bound, by count (template [plan]): layouts looked at, layouts handed
    to the router, and the CP-SAT deterministic time they may use in all. Two cheap tests
    come first, once per column order (a key: the order and its extra width; its slides
    only move the columns against the Metal2 grid and the cell's edges): a layout whose
    channel-bound nets need more tracks than the channel has (shtick.plan.density) is
    refused before any solve, and one whose relaxation (route.relaxed_infeasible: every
    option kind, no pin windows, no cell edges, the same for every slide) is proven
    infeasible by one solve is refused at every slide. In the Metal2 family, whose routings
    are large, an order is routed at its first slide only. When the bound is spent, or no
    layout is left, the cell cannot be made and `why` says what did not fit."""

    def __init__(self, frame, cell):
        self.frame, self.cell = frame, cell
        b = frame.template["plan"]
        self.max_layouts, self.max_routed = b["max_layouts"], b["max_routed_layouts"]
        self.det_budget = b["det_budget"]
        self.layouts = self.routes = self.refused = 0
        self.dense_orders = self.relaxations = self.infeasible_orders = 0
        self.verdict = {}           # key -> False when no slide of that order can route
        self.first_solve = len(_router.SOLVES)
        self.least = None           # the least crowded refused layout's Demand
        self.no_option = Counter()  # nets that found no route clear of the fixed shapes
        self.spent = False
        self.stalled = False        # the first families' solves are too big: fallbacks only

    @property
    def det_used(self):
        return sum(s["det_time"] for s in _router.SOLVES[self.first_solve:])

    def refuses(self, key):
        """No slide or extra width of this column order can route (known already), or the
        first families are given up for the fallbacks."""
        return self.verdict.get(key) is False or (self.stalled and key[0] in ("ranked", "staged"))

    def admit(self, lay, bars, key=None):
        if self.layouts >= self.max_layouts or self.routes >= self.max_routed \
                or self.det_used >= self.det_budget:
            self.spent = True
            return False
        if self.stalled and not lay.compact:
            return False
        self.layouts += 1
        if key is None:
            self.routes += 1
            return True     # a divider's bypass layouts: their own relaxation (channel_feasible)
        if key not in self.verdict:
            d = channel_demand(self.frame, lay, self.cell, bars)
            if d.short:
                self.verdict[key] = False
                self.dense_orders += 1
                if self.least is None or d.short < self.least.short:
                    self.least = d
            else:
                self.relaxations += 1
                self.verdict[key] = not _router.relaxed_infeasible(self.frame, lay, self.cell)
                if not self.verdict[key]:
                    self.infeasible_orders += 1
                    if _router.LAST_FAIL.get("no_option"):
                        self.no_option[_router.LAST_FAIL["no_option"]] += 1
        if not self.verdict[key]:
            self.refused += 1
            return False
        self.routes += 1
        return True

    def routed(self, routes, lay, key=None):
        if routes is None and _router.LAST_FAIL.get("no_option"):
            self.no_option[_router.LAST_FAIL["no_option"]] += 1
        if routes is None and lay.metal2 and key is not None:
            # the Metal2 family's routings are large: an order gets one, at its first slide
            self.verdict[key] = False
        if routes is None and _router.LAST_FAIL.get("status") == "UNKNOWN" and not lay.compact:
            self.stalled = True     # a solve stopped at its limit: on to the fallbacks

    def record(self):
        return {"cell": self.cell.name, "layouts": self.layouts, "refused_layouts": self.refused,
                "orders_refused_by_density": self.dense_orders, "relaxations": self.relaxations,
                "orders_refused_by_relaxation": self.infeasible_orders,
                "routed_layouts": self.routes, "cpsat_det_time": round(self.det_used, 6),
                "bound_spent": self.spent}

    def why(self, k):
        b = (f"{self.layouts} layouts looked at (at most {self.max_layouts}), "
             f"{self.routes} routed (at most {self.max_routed}), CP-SAT deterministic time "
             f"{self.det_used:.3g} (at most {self.det_budget:g})")
        said = []
        if self.least is not None:
            said.append(f"{self.dense_orders} column orders cannot hold their nets in the "
                        f"channel; the least crowded: {self.least.describe()}")
        if self.infeasible_orders:
            said.append(f"{self.infeasible_orders} column orders cannot route even with every "
                        f"option kind and no pin windows")
        if self.no_option:
            net, n = self.no_option.most_common(1)[0]
            said.append(f"net {net} found no route clear of the fixed shapes in {n} of "
                        f"{self.routes} routed layouts")
        elif self.routes:
            said.append(f"{self.routes} layouts found no track assignment in "
                        f"{len(self.frame.tracks)} channel tracks with {k} Metal2 access "
                        f"points per pin")
        stop = "the plan's work bound is spent" if self.spent else "no column order is left"
        return f"no plan fits ({stop}: {b}): " + "; ".join(said or ["no layout"])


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


def every_order(frame, cell, pf, nf, ranked):
    """Rows of a few fingers (template [plan] exhaustive_fingers, and at most exhaustive_pairs
    pairs of row orders): the ranked candidates with every other order of the rows
    (placement.columns.every_candidate) among them, by width:
    the orders narrower than every ranked candidate first (narrowest first), then the ranked
    candidates of the least width, the other orders of that width, and the other ranked
    candidates as they were ranked. Where a ranked candidate of the least width routes, the
    plan is the one the ranked candidates alone give."""
    p_orders, n_orders = every_row_order(pf), every_row_order(nf)
    if len(p_orders) * len(n_orders) > frame.template["plan"]["exhaustive_pairs"]:
        return ranked
    widths = [columns_width(frame, *c, cell) for c in ranked]
    least = min(widths, default=0)
    known = {column_key(c[0]) for c in ranked}
    more = sized_orders(frame, cell, (c for c in every_candidate(p_orders, n_orders)
                                      if column_key(c[0]) not in known), most=least)
    return ([c for w, c in more if w < least]
            + [c for c, w in zip(ranked, widths) if w == least]
            + [c for w, c in more if w == least]
            + [c for c, w in zip(ranked, widths) if w != least])


def sized_orders(frame, cell, cands, most=None):
    """(width, candidate) of each candidate that makes a layout, narrowest first (in their
    order among equals); with `most`, only those no wider than it."""
    out = []
    for c in cands:
        # no slot is narrower than Gat.b: a layout of more columns than fit `most` that way
        # is not looked at
        k = len(c[0])
        if most is not None and k * frame.l + (k - 1) * frame.r["Gat_b"] > most:
            continue
        w = columns_width(frame, *c, cell)
        if most is not None and w > most:
            continue
        try:
            layout_columns(frame, *c, cell)
        except ShtickError:         # an Activ step with no room: not a layout
            continue
        out.append((w, len(out), c))
    out.sort(key=lambda t: t[:2])
    return [(w, c) for w, _, c in out]


def long_gate(frame, cell):
    """A device with a gate longer than the row's (a keeper, template devices.l_max)."""
    return any(round(d.l * 1000) > frame.l for d in cell.devices)


def _through(cols):
    """Columns a row's diffusion crosses without a gate of its own (a finger moved away from
    its neighbours leaves such a run): fewer first among equally wide candidates."""
    n = 0
    for row in ("p", "n"):
        at = [i for i, c in enumerate(cols) if getattr(c, row)]
        if at:
            n += (at[-1] - at[0] + 1) - len(at)
    return n


def _compact(layouts):
    for item in layouts:
        item[0].compact = True
        yield item


def _layouts(frame, cell, staged, ranked, bypass=False, refused=lambda key: False,
             metal2=False):
    """Layouts to try, in order. Sliding the columns within the cell's slack moves pins
    against the Metal2 grid. Stage-first candidates are tried narrowest first, all those of
    one width at one slide before the next slide; the others one candidate at a time.
    Bypass candidates are first checked once (at slide 0) with every option kind and no pin
    windows (route.channel_feasible); one that fails it is not tried at any slide.
    Each other layout comes with its key, the column order (neither its slide nor its extra
    width); no layout of a key that `refused` names is made."""
    slides = range(0, frame.site, 4 * frame.grid)
    feasible = {}

    def worth(i, extra):
        if not bypass:
            return True
        if (i, extra) not in feasible:
            lay = layout_columns(frame, *staged[i], cell, offset=0, extra=extra, bypass=True)
            lay.metal2 = metal2
            feasible[i, extra] = channel_feasible(frame, lay, cell)
        return feasible[i, extra]
    for extra in range(3):
        widths = [layout_columns(frame, *c, cell, offset=0, extra=extra, bypass=bypass).width
                  for c in staged]
        for w in sorted(set(widths)):
            for offset in slides:
                for i in (i for i in range(len(staged)) if widths[i] == w):
                    if not worth(i, extra) or refused(("staged", i)):
                        continue
                    lay = layout_columns(frame, *staged[i], cell, offset=offset, extra=extra,
                                         bypass=bypass)
                    if lay.width == w:
                        lay.metal2 = metal2
                        yield lay, staged[i][0], None if bypass else ("staged", i)
        for n, (cols, pb, nb) in enumerate(ranked):
            if refused(("ranked", n)):
                continue
            width = layout_columns(frame, cols, pb, nb, cell, offset=0, extra=extra,
                                   bypass=bypass).width
            for offset in slides:
                lay = layout_columns(frame, cols, pb, nb, cell, offset=offset, extra=extra,
                                     bypass=bypass)
                if lay.width != width or refused(("ranked", n)):
                    break
                lay.metal2 = metal2
                yield lay, cols, ("ranked", n)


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
