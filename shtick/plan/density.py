"""Channel density: a cheap proof that a layout cannot route, before any CP-SAT solve.

Some nets can only run on a channel track: a signal pin (pins stay on the template's
channel tracks) and a net whose gates lie in both rows (poly may not cross either row's
Activ, so its line lies between them). Whatever the router chooses, such a net's line
covers every one of its diffusion stubs and one poly contact of each run of adjacent gate
columns; the stretch every such choice covers is its guaranteed interval. Two lines on one
track keep M1.b apart. Where more guaranteed intervals meet than there are tracks, no track
assignment exists: the layout is refused without a solve. The test is a relaxation (it
never refuses a layout the router could route): nets that may leave the channel, pin
windows and every clash but line against line are left out. In a Metal2 layout only the
dynamic nodes are bound: every other net may leave the channel on a Metal2 trunk.
"""
from dataclasses import dataclass

from shtick.plan.geometry import bypass_tracks, rail_of
from shtick.plan.route import _runs, contact_choices


@dataclass
class Demand:
    need: int           # most channel-bound nets over one point
    tracks: int         # channel tracks there are
    x: int              # where (nm)
    nets: tuple         # the nets that meet there
    bypass: bool = False    # counted against the channel's and the bypass tracks

    @property
    def short(self):
        return max(0, self.need - self.tracks)

    def describe(self):
        where = "channel and bypass tracks" if self.bypass else "channel tracks"
        return (f"nets {', '.join(self.nets)} meet at x = {self.x / 1000:g} um and need "
                f"{self.need} {where} where {self.tracks} exist "
                f"({self.short} track{'s' if self.short != 1 else ''} short)")


def guaranteed(frame, lay, diffs, gates, bars):
    """(lo, hi) that every line of the net covers, or None. Without bars each run of gate
    columns takes one of its contact choices; with bars (route's second pass) one bar may
    join every gate column, contact anywhere, and the plain choices stay offered."""
    r = frame.r
    sw = frame.stub_w // 2
    pad = r["Cnt_a"] // 2 + r["M1_c1"]
    L = frame.l

    def span(sets):
        lo = [d.x - sw for d in diffs]
        hi = [d.x + sw for d in diffs]
        for xs in sets:
            lo.append(max(x - pad for x in xs))
            hi.append(min(x + pad for x in xs))
        if not lo:
            return None
        return min(lo), max(hi)
    cx = lambda c: lay.gate_x[c] + L // 2
    runs = _runs(gates)[gates[0].net] if gates else []
    plain = span([[cx(c) for c in contact_choices(run)] for run in runs])
    if not (bars and len(runs) > 1):
        return plain
    barred = span([[cx(c) for c in sorted({g.column for g in gates})]])
    if plain is None or barred is None:
        return None
    return max(plain[0], barred[0]), min(plain[1], barred[1])


def channel_demand(frame, lay, cell, bars=True):
    """The densest point of the channel-bound nets' guaranteed intervals (a Demand). In a
    bypass layout every net may also take a row's bypass track (a pin by a drop to its
    short line on the channel's edge track, a net split in two at a terminal covers its
    span with its two lines between them): there every routed net counts, against the
    channel's tracks and the two bypass tracks."""
    terms = {}
    for t in lay.terminals:
        terms.setdefault(t.net, []).append(t)
    pins = {p for p in cell.pins if not rail_of(frame, p, cell)}
    spacing = frame.r["M1_b"]
    spans = []
    for net in sorted(set(terms) | pins):
        ts = terms.get(net, [])
        gates = [t for t in ts if t.kind == "gate"]
        diffs = [t for t in ts if t.kind == "diff"]
        rows = {g.row for g in gates}
        bound = net in pins or "pn" in rows or rows >= {"p", "n"} or lay.bypass
        # in a Metal2 layout a net that is not dynamic may leave the channel tracks but for
        # a pin's short line anywhere along the cell (a Metal2 trunk, route._m2_trunks)
        trunk = lay.metal2 and net not in cell.dynamic
        if not bound or trunk or (len(ts) < 2 and net not in pins) or not ts:
            continue
        g = guaranteed(frame, lay, diffs, gates, bars)
        if g and g[0] <= g[1]:
            spans.append((g[0], g[1] + spacing, net))   # a neighbour on the track keeps M1.b
    inner = range(1, frame.height // frame.m1_pitch)
    tracks = len(set(frame.tracks) | {t for t in inner
                                      if frame.n_top < t * frame.m1_pitch < frame.p_bot}
                 | (set(bypass_tracks(frame).values()) if lay.bypass else set()))
    best = Demand(0, tracks, 0, (), bool(lay.bypass))
    for x in sorted({s[0] for s in spans}):
        here = tuple(sorted(n for a, b, n in spans if a <= x < b))
        if len(here) > best.need:
            best = Demand(len(here), tracks, x, here, bool(lay.bypass))
    return best
