"""Damaged copies for tests/test_fcr.py (the damage suite: each made here, on a copy, and
caught by the product's own check).

1. The contact(s) of a precharge device's drain on the dynamic node removed.

From a built cell's plan (shapes in nm: [layer, x1, y1, x2, y2, net]) the precharge device
is the one gated by the clock (CLK: n-type cells' PMOS; CLKB: p-type cells' NMOS) with the
dynamic node on one side. Its column in the plan says on which side of its gate that node
lies; the diffusion strip there runs from the clock gate to the next gate poly crossing the
same Activ band. Every Cont of the dynamic net inside that strip is removed (in our cells
it is one contact, the only one of that node in that band). The damaged plan is redrawn
and checked by shtick.build.verify_cells (kit DRC, kit LVS, our deck) with the session's
other damaged copies (tests/damaged.py).

2. The FCR switch gated by CLK instead of CLKB, in a copy of a zipper bench deck that the
product simulated (shtick.fcr.zipper.deck, variant "fcr"): the one instance of the fcr
cell has the node on its CLKB port (its position read from the `.subckt fcr` line of the
extracted netlist the deck includes) moved to the clock node of n_sum's CLK port. Nothing
else in the deck changes; the copy is then run and judged by shtick.fcr.zipper's own
run_decks and zipper_check.
"""

import copy
import json
from pathlib import Path

from shtick.build import read_cells
from shtick.fcr.build import NETLIST

CLOCKS = ("CLK", "CLKB")


def precharge_device(cell):
    dyn = set(cell.dynamic)
    for d in cell.devices:
        if d.gate in CLOCKS and (d.drain in dyn or d.source in dyn) \
                and {"p": "CLK", "n": "CLKB"}[d.kind] == d.gate:
            return d
    raise ValueError(f"{cell.name}: no precharge device (clock-gated device on a dynamic node)")


def _overlap(a1, a2, b1, b2):
    return a1 < b2 and b1 < a2


def precharge_contacts(plan, cell):
    """(device, dynamic net, [Cont shapes on its drain strip], number of the net's diffusion
    contacts in that band)."""
    dev = precharge_device(cell)
    dyn = dev.drain if dev.drain in cell.dynamic else dev.source
    kind = dev.kind
    col = next(c[kind] for c in plan["columns"] if c[kind] and c[kind][0] == dev.name)
    side = "left" if col[2] == dyn else "right" if col[3] == dyn else None
    if side is None:
        raise ValueError(f"{cell.name}: {dev.name}'s column does not name {dyn}")
    mid = plan["height_nm"] / 2
    in_band = (lambda y: y < mid) if kind == "n" else (lambda y: y > mid)
    activ = [s for s in plan["shapes"] if s[0] == "Activ" and in_band((s[2] + s[4]) / 2)]
    by1, by2 = min(s[2] for s in activ), max(s[4] for s in activ)
    polys = [s for s in plan["shapes"] if s[0] == "GatPoly" and _overlap(s[2], s[4], by1, by2)]
    gate = [s for s in polys if s[5] == dev.gate]
    gx1, gx2 = min(s[1] for s in gate), max(s[3] for s in gate)
    if side == "left":
        lo = max([s[3] for s in polys if s[3] <= gx1] + [min(s[1] for s in activ)])
        hi = gx1
    else:
        lo = gx2
        hi = min([s[1] for s in polys if s[1] >= gx2] + [max(s[3] for s in activ)])

    def on_diffusion(s):
        cx, cy = (s[1] + s[3]) / 2, (s[2] + s[4]) / 2
        return any(a[1] <= cx <= a[3] and a[2] <= cy <= a[4] for a in activ)
    diff = [s for s in plan["shapes"] if s[0] == "Cont" and s[5] == dyn and on_diffusion(s)]
    strip = [s for s in diff if lo <= (s[1] + s[3]) / 2 <= hi]
    return dev, dyn, strip, len(diff)


def damage_plan(plan, cell):
    """A copy of `plan` without the precharge device's dynamic-node contact(s), and what
    was removed."""
    dev, dyn, strip, n_band = precharge_contacts(plan, cell)
    if not strip:
        raise ValueError(f"{cell.name}: no contact on {dev.name}'s {dyn} diffusion")
    bad = copy.deepcopy(plan)
    gone = {tuple(s) for s in strip}
    bad["shapes"] = [s for s in bad["shapes"] if tuple(s) not in gone]
    return bad, {"cell": cell.name, "device": dev.name, "net": dyn, "removed": strip,
                 "contacts_of_net_in_band": n_band,
                 "only_contact": len(strip) == 1 and n_band == 1}


def damaged_copy(library_dir, name, frame):
    """(cell, damaged plan, info) of library cell `name` (its plan from the build in
    library_dir) without its precharge device's dynamic-node contact(s), for
    tests/damaged.py, which verifies it with the session's other damaged copies."""
    cells = {c.name: c for c in read_cells(NETLIST, frame)}
    plan = json.loads((Path(library_dir) / f"{name}.plan.json").read_text())
    bad, info = damage_plan(plan, cells[name])
    return cells[name], bad, info


def caught_by(report):
    """The checks of a verified copy that failed it: DRC, LVS, deck."""
    return [k for k, bad in (("DRC", report["drc_errors"] != {}),
                             ("LVS", report["lvs_match"] is not True),
                             ("deck", report["deck_errors"] != {})) if bad]


# -- 2. the FCR switch on CLK ---------------------------------------------------------------

def _subckt_ports(deck, subckt):
    """Port names (upper case) of `.subckt subckt` in the netlists `deck` includes."""
    for line in deck.splitlines():
        if not line.lower().startswith(".include "):
            continue
        text = Path(line.split(None, 1)[1].strip()).read_text().replace("\n+", " ")
        for l in text.splitlines():
            f = l.split()
            if len(f) > 1 and f[0].lower() == ".subckt" and f[1].lower() == subckt.lower():
                return [x.upper() for x in f[2:] if "=" not in x]
    raise ValueError(f"no netlist included by the deck defines .subckt {subckt}")


def _instances(deck, subckt):
    """(line index, fields) of every X line of `deck` that instantiates `subckt`."""
    return [(i, l.split()) for i, l in enumerate(deck.splitlines())
            if l[:1] in ("x", "X") and l.split()[-1].lower() == subckt.lower()]


def switch_on_clk(deck):
    """A copy of zipper bench `deck` (text) with the FCR switch gated by CLK instead of CLKB:
    the node on the fcr instance's CLKB port becomes the node on n_sum's CLK port. Returns
    (patched deck, {line, was, now, from, to}). Raises ValueError unless the deck has exactly
    one fcr and one n_sum instance and the switch is not already on that node."""
    fcr, nsum = _instances(deck, "fcr"), _instances(deck, "n_sum")
    if len(fcr) != 1 or len(nsum) != 1:
        raise ValueError(f"{len(fcr)} fcr and {len(nsum)} n_sum instances, expected one each")
    (i, f), (_, s) = fcr[0], nsum[0]
    k = 1 + _subckt_ports(deck, "fcr").index("CLKB")
    clk = s[1 + _subckt_ports(deck, "n_sum").index("CLK")]
    clkb = f[k]
    if clkb == clk:
        raise ValueError(f"the fcr instance's CLKB port is already on {clk}")
    lines = deck.splitlines(keepends=True)
    was = lines[i].rstrip("\n")
    lines[i] = " ".join(f[:k] + [clk] + f[k + 1:]) + "\n"
    return "".join(lines), {"line": i + 1, "was": was, "now": lines[i].rstrip("\n"),
                            "from": clkb, "to": clk}
