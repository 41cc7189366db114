"""Cross-check the LEF against the GDS: the abstract a router sees must be the layout.

The LEF is written from the plan, the GDS is drawn from the same plan by KLayout; this
check reads both back independently so that a drift in either writer is caught:
  * every PIN RECT lies within a Metal1.pin shape that carries a Metal1.text label of the
    pin's name, and within drawn Metal1;
  * a pin's RECTs together are exactly its Metal1.pin shapes (those carrying its label): a
    RECT shrunk off an edge of its shape is as wrong as one grown past it;
  * every Metal1.text label in the GDS has a LEF pin of that name;
  * the macro SIZE equals the cell's prBoundary.
"""
import sys
from pathlib import Path

import klayout.db as db

from shtick.tech.rules import load_rules
from shtick.views.lef import OBS_LAYERS


def parse_lef(text):
    """{macro: {"size": (w, h) um, "pins": {name: [(x1, y1, x2, y2) um]} (Metal1),
    "obs": {layer: [(x1, y1, x2, y2) um]}}}."""
    macros, macro, pin, layer = {}, None, None, None
    names = []                                  # open MACRO / PIN names, innermost last
    for raw in text.splitlines():
        f = raw.replace(";", " ").split()
        if not f:
            continue
        if f[0] == "MACRO":
            macro, names = macros.setdefault(f[1], {"size": None, "pins": {}, "obs": {}}), [f[1]]
            obs = False
        elif macro is None:
            continue
        elif f[0] == "SIZE":
            macro["size"] = (float(f[1]), float(f[3]))
        elif f[0] == "PIN":
            pin = macro["pins"].setdefault(f[1], [])
            names.append(f[1])
        elif f[0] == "OBS":
            pin, obs = None, True
        elif f[0] == "LAYER":
            layer = f[1]
        elif f[0] == "RECT" and pin is not None and layer == "Metal1":
            pin.append(tuple(float(v) for v in f[1:5]))
        elif f[0] == "RECT" and obs:
            macro["obs"].setdefault(layer, []).append(tuple(float(v) for v in f[1:5]))
        elif f[0] == "END" and len(f) == 1 and obs:
            obs = False
        elif f[0] == "END" and len(f) == 2 and names and f[1] == names[-1]:
            names.pop()
            pin = None
            if not names:
                macro = None
    return macros


def _gds_for(src, name):
    src = Path(src)
    return src / f"{name}.gds" if src.is_dir() else src


def check_cell(name, lef_macro, layout, rules):
    problems = []
    top = layout.cell(name)
    if top is None:
        return [f"{name}: no such cell in the GDS"]
    dbu = layout.dbu

    def region(layer_name):
        li = layout.find_layer(*rules.layer(layer_name))
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    m1, m1_pin, bnd = region("Metal1"), region("Metal1.pin"), region("prBoundary")
    labels = []
    li = layout.find_layer(*rules.layer("Metal1.text"))
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.append((t.string, t.x, t.y))
            it.next()

    # SIZE against prBoundary (the abstract's outline is the placement box)
    w, h = lef_macro["size"]
    bb = bnd.bbox()
    if bnd.is_empty() or (bb.left, bb.bottom) != (0, 0) \
            or (round(bb.width() * dbu, 3), round(bb.height() * dbu, 3)) != (w, h):
        problems.append(f"{name}: SIZE {w} x {h} differs from prBoundary {bb}")

    pin_polys = list(m1_pin.merged().each())
    for pin, rects in sorted(lef_macro["pins"].items()):
        if not rects:
            problems.append(f"{name}: PIN {pin} has no Metal1 RECT")
        for r in rects:
            box = db.Box(*(round(v / dbu) for v in r))
            host = [p for p in pin_polys if (db.Region(box) - db.Region(p)).is_empty()]
            if not host:
                problems.append(f"{name}: PIN {pin} RECT {r} is not within a Metal1.pin shape")
            elif not any(s == pin and host[0].inside(db.Point(x, y)) for s, x, y in labels):
                problems.append(f"{name}: PIN {pin} RECT {r}: its Metal1.pin shape carries "
                                f"no Metal1.text '{pin}'")
            if not (db.Region(box) - m1).is_empty():
                problems.append(f"{name}: PIN {pin} RECT {r} is not covered by drawn Metal1")
        # the RECTs together must be the pin's drawn shapes, not only lie within them
        drawn = db.Region()
        for p in pin_polys:
            if any(s == pin and p.inside(db.Point(x, y)) for s, x, y in labels):
                drawn.insert(p)
        lef = db.Region([db.Box(*(round(v / dbu) for v in r)) for r in rects]).merged()
        diff = lef ^ drawn.merged()
        if rects and not drawn.is_empty() and not diff.is_empty():
            problems.append(f"{name}: PIN {pin} RECTs differ from its Metal1.pin shapes by "
                            f"{diff.area() * dbu * dbu:.6f} um2 (at {diff.bbox().to_dtype(dbu)})")
    # OBS: every drawn Metal1 not a pin, and all the cell's Via1 and Metal2, is obstructed;
    # the obstructions hold nothing that is not drawn
    pins_all = db.Region([db.Box(*(round(v / dbu) for v in r))
                          for rects in lef_macro["pins"].values() for r in rects])
    for layer in OBS_LAYERS:
        obs = db.Region([db.Box(*(round(v / dbu) for v in r))
                         for r in lef_macro.get("obs", {}).get(layer, [])]).merged()
        drawn = region(layer).merged()
        uncovered = drawn - obs - (pins_all if layer == "Metal1" else db.Region())
        if not uncovered.is_empty():
            problems.append(f"{name}: drawn {layer} not in the LEF's OBS or PINs at "
                            f"{uncovered.bbox().to_dtype(dbu)}")
        extra = obs - drawn
        if not extra.is_empty():
            problems.append(f"{name}: LEF OBS {layer} where nothing is drawn at "
                            f"{extra.bbox().to_dtype(dbu)}")
    for s, x, y in sorted(labels):
        if s not in lef_macro["pins"]:
            problems.append(f"{name}: GDS label '{s}' at ({x * dbu:.3f}, {y * dbu:.3f}) "
                            f"has no LEF PIN")
    return problems


def check_lef(lef_path, gds_dir_or_gds, cells, rules=None):
    """Problems (strings) between the LEF and the GDS; [] when they agree."""
    rules = rules or load_rules()
    macros = parse_lef(Path(lef_path).read_text())
    problems = []
    layouts = {}
    for c in cells:
        name = getattr(c, "name", c)
        if name not in macros:
            problems.append(f"{name}: no MACRO in {lef_path}")
            continue
        gds = _gds_for(gds_dir_or_gds, name)
        if gds not in layouts:
            layouts[gds] = db.Layout()
            layouts[gds].read(str(gds))
        problems += check_cell(name, macros[name], layouts[gds], rules)
    return problems


def main(argv=None):
    from shtick.netlist.cdl import parse_cdl
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        print("usage: python -m shtick.views.lef_check LEF GDS_DIR|GDS NETLIST.cdl",
              file=sys.stderr)
        return 2
    problems = check_lef(args[0], args[1], parse_cdl(args[2]))
    print("\n".join(problems) or "LEF matches GDS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
