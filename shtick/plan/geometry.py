"""Column x positions and the fixed shapes of the devices (Activ, gates, diffusion contacts).

Input: the placement's columns. Output: a Layout holding per-layer rectangles (nm) owned by
a net, and the terminals the router must join. Every distance comes from the frame's rules.
"""
from dataclasses import dataclass, field

from shtick.errors import ShtickError
from shtick.placement.columns import BREAK

RAILS = ("VDD", "VSS")


@dataclass
class Shape:
    layer: str
    box: tuple      # (x1, y1, x2, y2) nm
    net: str = None


@dataclass
class Terminal:
    net: str
    kind: str       # 'diff' or 'gate'
    row: str        # 'p' or 'n'
    x: int
    y: int          # diff: channel-side end of the contact strip; gate: channel-side poly end
    column: int = -1
    full: list = None     # diff: the full contact strip (Cont + Metal1 shapes)
    cmin: int = 0         # diff: lowest and highest centre of a single contact on this Activ
    cmax: int = 0


@dataclass
class Layout:
    width: int = 0
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)      # left edge of each poly column
    gate_nets: list = field(default_factory=list)   # (p gate net, n gate net) per column
    bypass: bool = False    # rail contacts kept to the rail side: a bypass track over each row
    compact: bool = False   # the router states its conflicts per shape pair (route._shape_constraints)
    metal2: bool = False    # non-pin nets that are not dynamic may reach a diffusion by Metal2


def rail_of(frame, net, cell):
    dirs = cell.directions
    if dirs.get(net) == "P" or net.upper() == "VDD":
        return "VDD"
    if dirs.get(net) == "G" or net.upper() == "VSS":
        return "VSS"
    return None


def row_states(cols, row, breaks):
    """Per slot s (left of column s; slot K at the right end) the diffusion state of a row:
    ('contact'|'plain'|'break'|'end'|'start'|None, net, span_columns)."""
    K = len(cols)
    states = [[] for _ in range(K + 1)]
    items = [(i, getattr(c, row)) for i, c in enumerate(cols) if getattr(c, row) is not None]
    through = {}   # columns crossed by diffusion without a gate -> net
    for k, (i, a) in enumerate(items):
        if k == 0:
            states[i].append(("start", a.left))
        if k + 1 < len(items):
            j, b = items[k + 1]
            if id(a) not in breaks and a.right == b.left:
                for s in range(i + 1, j + 1):
                    states[s].append(("diff", a.right))
                for c in range(i + 1, j):
                    through[c] = a.right
            elif j == i + 1:
                states[j].append(("break", (a.right, b.left)))
            else:
                states[i + 1].append(("end", a.right))
                states[j].append(("start", b.left))
        else:
            states[i + 1].append(("end", a.right))
    return states, through


def bypass_tracks(frame):
    """Per row, the Metal1 track over the Activ nearest the channel whose line keeps M1.b from
    a signal's single contact at the channel side of the Activ: a feedback net may run there
    beside the rail-side contacts of a bypass layout."""
    r = frame.r
    half = frame.line_w // 2
    reach = r["Cnt_c"] + r["Cnt_a"] + r["M1_c1"] + r["M1_b"] + half
    n = (frame.n_top - reach) // frame.m1_pitch
    p = -(-(frame.p_bot + reach) // frame.m1_pitch)
    return {"n": n, "p": p}


def device_lengths(frame, cell):
    """Drawn gate length (nm) per device name; the row's length unless the CDL gives a
    longer one (shtick/build.py has checked it against the kit and the template)."""
    return {d.name: int(round(d.l * 1000)) for d in cell.devices}


def column_lengths(frame, cols, cell):
    """Per column, the length of its longest gate: a column is as long as its longest
    finger. Fingers of one gate net sharing a column's poly must be equally long."""
    dl = device_lengths(frame, cell)
    out = []
    for c in cols:
        ls = {pl.finger.device: dl.get(pl.finger.device, frame.l) for pl in (c.p, c.n) if pl}
        if c.p and c.n and c.p.finger.gate == c.n.finger.gate and len(set(ls.values())) > 1:
            raise ShtickError(f"devices {' and '.join(sorted(ls))} share the poly of gate net "
                              f"{c.p.finger.gate} but have different lengths", cell=cell.name,
                              line=cell.line, path=cell.path, rule="straight gate")
        out.append(max(ls.values(), default=frame.l))
    return out


def _columns_x(frame, cols, pbreaks, nbreaks, cell, offset=0, extra=0):
    """Each column's length, the row states, each slot's width, each column's left edge and
    the cell's width (whole sites) of a column order."""
    r = frame.r
    CL = column_lengths(frame, cols, cell)
    e_end = r["Cnt_f"] + r["Cnt_a"] + r["Cnt_c"]            # gate edge to Activ end
    w_contact = 2 * r["Cnt_f"] + r["Cnt_a"]
    need = {"diff": w_contact, "end": e_end + (r["Act_b"] + 1) // 2,
            "start": e_end + (r["Act_b"] + 1) // 2, "break": 2 * e_end + r["Act_b"]}
    pst, pthrough = row_states(cols, "p", pbreaks)
    nst, nthrough = row_states(cols, "n", nbreaks)
    K = len(cols)
    slot_w = []
    for s in range(K + 1):
        w = r["Gat_b"]
        for kind, _ in pst[s] + nst[s]:
            w = max(w, need[kind])
        slot_w.append(frame.snap_up(w))
    # end slots: from the cell edge
    gx = []
    # the first gate's left edge sits a contacted diffusion end past the edge clearance
    x = frame.snap_up(frame.edge + e_end) + offset
    for s in range(K):
        if s:
            x += CL[s - 1] + slot_w[s]
        gx.append(x)
    right = gx[-1] + CL[-1] + e_end + frame.edge if K else frame.edge * 2
    width = -(-right // frame.site) * frame.site + extra * frame.site
    return CL, e_end, (pst, pthrough), (nst, nthrough), slot_w, gx, width


def columns_width(frame, cols, pbreaks, nbreaks, cell):
    """The width a column order's layout takes (layout_columns(...).width), without its
    shapes."""
    return _columns_x(frame, cols, pbreaks, nbreaks, cell)[-1]


def layout_columns(frame, cols, pbreaks, nbreaks, cell, offset=0, extra=0, bypass=False):
    r, L = frame.r, frame.l
    dl = device_lengths(frame, cell)
    CL, e_end, (pst, pthrough), (nst, nthrough), slot_w, gx, width = \
        _columns_x(frame, cols, pbreaks, nbreaks, cell, offset, extra)
    K = len(cols)

    def f_off(i, pl):
        """x offset of a finger's gate inside its column (a shorter gate sits centred)."""
        return frame.snap_down((CL[i] - dl.get(pl.finger.device, L)) // 2)
    # the router draws a gate's poly from the channel at gate_x with the row's length: in a
    # longer column that is the centred strip a row-length gate would take
    lay = Layout(width=width, gate_x=[x + frame.snap_down((c - L) // 2) for x, c in zip(gx, CL)],
                 bypass=bypass)
    nets_used = _net_uses(cols, (pst, nst))

    def slot_x(s):
        if s == 0:
            return gx[0] - r["Cnt_f"] - r["Cnt_a"] // 2
        if s == K:
            return gx[-1] + CL[-1] + r["Cnt_f"] + r["Cnt_a"] // 2
        return frame.snap_down((gx[s - 1] + CL[s - 1] + gx[s]) // 2)

    for row, states, through, breaks in (("p", pst, pthrough, pbreaks), ("n", nst, nthrough, nbreaks)):
        edge_y = frame.p_bot if row == "p" else frame.n_top
        sign = 1 if row == "p" else -1

        def yr(w):  # Activ y-range for a width
            return (edge_y, edge_y + w) if row == "p" else (edge_y - w, edge_y)

        widths = {}
        for i, c in enumerate(cols):
            pl = getattr(c, row)
            if pl is not None:
                widths[i] = pl.finger.w

        def through_w(c):
            lo = max(k for k in widths if k < c)
            hi = min(k for k in widths if k > c)
            return min(widths[lo], widths[hi])
        for i, c in enumerate(cols):
            pl = getattr(c, row)
            if pl is None:
                continue
            # Activ of the finger: from its left slot to its right slot. Where the
            # neighbour is narrower, the step keeps Act.c from this gate and Gat.d from
            # the neighbour's poly.
            lk = [k for k, _ in states[i]]
            rk = [k for k, _ in states[i + 1]]
            w = pl.finger.w

            def reach(s, side):
                nb = i + side
                wn = widths[nb] if nb in widths else through_w(nb)
                # distance from this gate's edge to the slot's (on-grid) middle
                half = slot_x(s) - (gx[i] + CL[i]) if side > 0 else gx[i] - slot_x(s)
                if wn >= w:
                    return half
                ext = max(half, r["Act_c"])
                if slot_w[s] - frame.snap_up(ext) < r["Gat_d"]:
                    raise ShtickError("an Activ step between fingers of unequal width has no room",
                                      cell=cell.name, rule="Act.c/Gat.d")
                return frame.snap_up(ext)

            x1 = gx[i] - e_end if ("start" in lk or "break" in lk) else gx[i] - reach(i, -1)
            x2 = gx[i] + CL[i] + e_end if ("end" in rk or "break" in rk) \
                else gx[i] + CL[i] + reach(i + 1, 1)
            lay.shapes.append(Shape("Activ", (x1, *yr(w)[:1], x2, yr(w)[1])))
        for c, net in through.items():
            y1, y2 = yr(through_w(c))
            lay.shapes.append(Shape("Activ", (slot_x(c), y1, slot_x(c + 1), y2)))
        # diffusion contacts
        done = set()
        for s in range(K + 1):
            for kind, net in states[s]:
                spots = []
                if kind == "break":
                    spots = [(net[0], gx[s - 1] + CL[s - 1] + r["Cnt_f"] + r["Cnt_a"] // 2, widths[s - 1]),
                             (net[1], gx[s] - r["Cnt_f"] - r["Cnt_a"] // 2, widths[s])]
                elif kind == "end":
                    spots = [(net, gx[s - 1] + CL[s - 1] + r["Cnt_f"] + r["Cnt_a"] // 2, widths[s - 1])]
                elif kind == "start":
                    spots = [(net, gx[s] - r["Cnt_f"] - r["Cnt_a"] // 2, widths[s])]
                elif kind == "diff":
                    if (net, id(states), _run_start(states, s, net)) in done:
                        continue
                    if not _needs_contact(net, nets_used, cell, row):
                        continue
                    done.add((net, id(states), _run_start(states, s, net)))
                    w = min(widths.get(s - 1, 10 ** 9), widths.get(s, 10 ** 9))
                    if s - 1 not in widths or s not in widths:
                        lo = max(k for k in widths if k < s)
                        hi = min(k for k in widths if k >= s)
                        w = min(widths[lo], widths[hi])
                    spots = [(net, slot_x(s), w)]
                for net_, x, w in spots:
                    _contact_strip(frame, lay, row, net_, x, w, edge_y, sign, cell, bypass)
    # gates
    for i, c in enumerate(cols):
        pn = c.p.finger.gate if c.p else None
        nn = c.n.finger.gate if c.n else None
        lay.gate_nets.append((pn, nn))
        for net in {pn, nn} - {None}:
            if rail_of(frame, net, cell):
                raise ShtickError(f"gate of a device is tied to the rail {net}: use a tie cell",
                                  cell=cell.name, line=cell.line, path=cell.path, rule="gate on rail")
        if c.p:
            px1 = gx[i] + f_off(i, c.p)
            px2 = px1 + dl.get(c.p.finger.device, L)
            top = frame.p_bot + c.p.finger.w + r["Gat_c"]
            bot = frame.p_bot - r["Gat_c"]
        if c.n:
            nx1 = gx[i] + f_off(i, c.n)
            nx2 = nx1 + dl.get(c.n.finger.device, L)
            bot_n = frame.n_top - c.n.finger.w - r["Gat_c"]
            top_n = frame.n_top + r["Gat_c"]
        if c.p and c.n and pn == nn:
            lay.shapes.append(Shape("GatPoly", (px1, bot_n, px2, top), pn))
            lay.terminals.append(Terminal(pn, "gate", "pn", (px1 + px2) // 2, 0, i))
        else:
            if c.p:
                lay.shapes.append(Shape("GatPoly", (px1, bot, px2, top), pn))
                lay.terminals.append(Terminal(pn, "gate", "p", (px1 + px2) // 2, bot, i))
            if c.n:
                lay.shapes.append(Shape("GatPoly", (nx1, bot_n, nx2, top_n), nn))
                lay.terminals.append(Terminal(nn, "gate", "n", (nx1 + nx2) // 2, top_n, i))
    for sh in lay.shapes:
        if sh.box[2] > width - frame.edge + (0 if sh.layer == "Activ" else frame.edge):
            raise ShtickError("internal: shape beyond the cell edge", cell=cell.name)
    return lay


def _run_start(states, s, net):
    while s > 0 and ("diff", net) in states[s - 1]:
        s -= 1
    return s


def _net_uses(cols, states_by_row):
    """Per net: gate count and the number of separate diffusion runs holding it."""
    uses = {}
    for c in cols:
        for pl in (c.p, c.n):
            if pl is not None:
                u = uses.setdefault(pl.finger.gate, {})
                u["gate"] = u.get("gate", 0) + 1
    for states in states_by_row:
        for s, entries in enumerate(states):
            for kind, net in entries:
                nets = net if kind == "break" else (net,)
                if kind == "diff" and s > 0 and ("diff", net) in states[s - 1]:
                    continue        # the same run as the slot before
                for n in nets:
                    u = uses.setdefault(n, {})
                    u["runs"] = u.get("runs", 0) + 1
    return uses


def _needs_contact(net, uses, cell, row):
    """A shared diffusion needs a contact unless it is a pure series node: used by no gate,
    no pin, and held by this one diffusion run alone."""
    if net in cell.pins:
        return True
    u = uses.get(net, {})
    return u.get("gate", 0) > 0 or u.get("runs", 0) > 1


def _rail_side(frame, row, w, edge_y, sign):
    """Bypass layouts: the contacts of a rail diffusion that fit between the rail side of its
    Activ and the row's bypass line (their Metal1 keeps M1.b from it); None if not one fits."""
    r = frame.r
    yb = bypass_tracks(frame)[row] * frame.m1_pitch
    half = frame.line_w // 2
    if row == "n":
        room = (yb - half - r["M1_b"] - r["M1_c1"]) - (edge_y - w + r["Cnt_c"])
    else:
        room = (edge_y + w - r["Cnt_c"]) - (yb + half + r["M1_b"] + r["M1_c1"])
    if room < r["Cnt_a"]:
        return None
    n = (room + r["Cnt_b"]) // (r["Cnt_a"] + r["Cnt_b"])
    # the first contact sits Cnt.c inside the rail-side end of the Activ
    return n, edge_y + sign * (w - r["Cnt_c"])


def _contact_strip(frame, lay, row, net, x, w, edge_y, sign, cell, bypass=False):
    r = frame.r
    h = w - 2 * r["Cnt_c"]
    if h < r["Cnt_a"]:
        raise ShtickError(f"finger width {w / 1000}u leaves no room for a contact on net {net}",
                          cell=cell.name, line=cell.line, path=cell.path, rule="Cnt.c")
    n = max(1, (h + r["Cnt_b"]) // (r["Cnt_a"] + r["Cnt_b"]))
    used = n * r["Cnt_a"] + (n - 1) * r["Cnt_b"]
    # contacts packed against the channel side, so the strip meets its channel stub
    far = edge_y + sign * (r["Cnt_c"] + (h - used) // 2 // frame.grid * frame.grid)
    short = bypass and rail_of(frame, net, cell) and _rail_side(frame, row, w, edge_y, sign)
    if short:
        # contacts packed against the rail side, clear of the row's bypass track
        n, top = short
        used = n * r["Cnt_a"] + (n - 1) * r["Cnt_b"]
        far = top - sign * used
    ys = []
    for k in range(n):
        a = far + sign * k * (r["Cnt_a"] + r["Cnt_b"])
        ys.append((a, a + sign * r["Cnt_a"]))
    half = r["Cnt_a"] // 2
    strip = [Shape("Cont", (x - half, min(a, b), x + half, max(a, b)), net) for a, b in ys]
    lo = min(min(a, b) for a, b in ys) - r["M1_c1"]
    hi = max(max(a, b) for a, b in ys) + r["M1_c1"]
    sw = frame.stub_w // 2
    rail = rail_of(frame, net, cell)
    if rail == "VDD":
        hi = frame.height
    elif rail == "VSS":
        lo = 0
    strip.append(Shape("Metal1", (x - sw, lo, x + sw, hi), net))
    if rail:
        lay.shapes += strip
        return
    # A signal's contacts are the router's choice: the full strip, or a single contact
    # that leaves the rest of the diffusion free for other nets' Metal1 to cross.
    a_lo, a_hi = (edge_y - w, edge_y) if row == "n" else (edge_y, edge_y + w)
    c_lo = a_lo + r["Cnt_c"] + half
    c_hi = a_hi - r["Cnt_c"] - half
    lay.terminals.append(Terminal(net, "diff", row, x, hi if row == "n" else lo, full=strip,
                                  cmin=-(-c_lo // frame.grid) * frame.grid,
                                  cmax=c_hi // frame.grid * frame.grid))
