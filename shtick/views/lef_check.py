"""Cross-check the LEF against the GDS: the abstract a router sees must be the layout.

The LEF is written from the plan, the GDS is drawn from the same plan by KLayout; this
check reads both back independently so that a drift in either writer is caught:
  * every PIN RECT lies within a Metal1.pin shape that carries a Metal1.text label of the
    pin's name, and within drawn Metal1;
  * a pin's RECTs together are exactly its Metal1.pin shapes (those carrying its label): a
    RECT shrunk off an edge of its shape is as wrong as one grown past it;
  * every Metal1.text label in the GDS has a LEF pin of that name;
  * the macro SIZE equals the cell's prBoundary;
  * every PIN's DIRECTION and USE follow its letter in the cell's *.PININFO as the CDL text
    states it (PIN_KIND below), and a macro's PINs are the PININFO's pins, no more, no fewer.
    The letters are read here from the CDL text of each cell, the DIRECTION and USE from the
    LEF text: neither from the LEF writer's own table, so a writer that swaps them is caught.
"""
import sys
from pathlib import Path

import klayout.db as db

from shtick.tech.rules import load_rules
from shtick.views.lef import OBS_LAYERS

# What a *.PININFO letter asks of the LEF PIN (LEF/DEF Language Reference, MACRO: PIN
# DIRECTION, the pin's type as the cell sees it, and USE, the kind of net it joins):
#   I  an input:  DIRECTION INPUT,  USE SIGNAL, or CLOCK where a clock drives it
#   O  an output: DIRECTION OUTPUT, USE SIGNAL
#   B  both ways (a dynamic node the FCR switch shares): DIRECTION INOUT, USE SIGNAL
#   P  the supply:  DIRECTION INOUT, USE POWER   (as the kit's own standard-cell LEF states
#   G  the ground:  DIRECTION INOUT, USE GROUND   its VDD and VSS)
# A pin the PININFO does not name, or a PININFO pin with no PIN, is a fault of its own.
PIN_KIND = {"I": ("INPUT", ("SIGNAL", "CLOCK")),
            "O": ("OUTPUT", ("SIGNAL",)),
            "B": ("INOUT", ("SIGNAL",)),
            "P": ("INOUT", ("POWER",)),
            "G": ("INOUT", ("GROUND",))}


def parse_lef(text):
    """{macro: {"size": (w, h) um, "pins": {name: [(x1, y1, x2, y2) um]} (Metal1),
    "obs": {layer: [(x1, y1, x2, y2) um]}, "kind": {pin: {"DIRECTION": [...], "USE": [...],
    "line": n}}}}: each DIRECTION and USE statement of a PIN as written (a list, so that one
    stated twice is seen), with the line of the PIN statement."""
    macros, macro, pin, layer = {}, None, None, None
    names = []                                  # open MACRO / PIN names, innermost last
    for lineno, raw in enumerate(text.splitlines(), 1):
        f = raw.replace(";", " ").split()
        if not f:
            continue
        if f[0] == "MACRO":
            macro, names = macros.setdefault(f[1], {"size": None, "pins": {}, "obs": {},
                                                    "kind": {}}), [f[1]]
            obs = False
        elif macro is None:
            continue
        elif f[0] == "SIZE":
            macro["size"] = (float(f[1]), float(f[3]))
        elif f[0] == "PIN":
            pin = macro["pins"].setdefault(f[1], [])
            macro["kind"].setdefault(f[1], {"DIRECTION": [], "USE": [], "line": lineno})
            names.append(f[1])
        elif f[0] in ("DIRECTION", "USE") and len(names) == 2 and pin is not None:
            macro["kind"][names[-1]][f[0]].append(" ".join(f[1:]))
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


def pininfo(cell):
    """{pin: (letter, line)} from the *.PININFO statements of a cell's CDL text as written
    (cell.text, its .SUBCKT to .ENDS verbatim; '+' lines continue a statement), and the
    problems met reading them: a letter other than I O B P G, or a pin given twice."""
    letters, problems = {}, []
    first = getattr(cell, "line", None) or 1
    path = getattr(cell, "path", "<text>")
    statements = []                             # [(line, fields)] of *.PININFO statements
    for n, raw in enumerate(cell.text.splitlines(), first):
        s = raw.strip()
        if s.startswith("+") and statements and statements[-1][2]:
            statements[-1][1].extend(s[1:].split())
            continue
        is_pininfo = s.upper().startswith("*.PININFO")
        statements.append((n, s.split()[1:] if is_pininfo else [], is_pininfo))
    for n, fields, _ in statements:
        for item in fields:
            pin, _, letter = item.rpartition(":")
            where = f"{path} line {n}"
            if not pin or letter.upper() not in PIN_KIND:
                problems.append(f"{cell.name}: *.PININFO entry {item!r} ({where}) is not "
                                f"pin:letter with a letter of {' '.join(PIN_KIND)}")
            elif pin in letters and letters[pin][0] != letter.upper():
                problems.append(f"{cell.name}: *.PININFO gives pin {pin} both "
                                f"{letters[pin][0]} and {letter.upper()} ({where})")
            else:
                letters[pin] = (letter.upper(), n)
    return letters, problems


def check_pin_kinds(name, lef_macro, cell, lef_path="LEF"):
    """Problems between a macro's PIN DIRECTION / USE and the cell's *.PININFO (PIN_KIND):
    each names the cell, the pin, what the LEF states and what the PININFO asks."""
    text = getattr(cell, "text", None)
    if not text:
        return [f"{name}: no CDL text to read its *.PININFO from"]
    letters, problems = pininfo(cell)
    if not letters and not problems:
        return [f"{name}: its CDL ({getattr(cell, 'path', '?')} line "
                f"{getattr(cell, 'line', '?')}) has no *.PININFO to hold the LEF's pins to"]
    path = getattr(cell, "path", "<text>")
    kinds = lef_macro.get("kind", {})
    for pin in sorted(set(kinds) | set(lef_macro["pins"])):
        if pin not in letters:
            problems.append(f"{name}: PIN {pin} of {lef_path} is not in the cell's *.PININFO")
            continue
        letter, n = letters[pin]
        want_dir, want_use = PIN_KIND[letter]
        rule = f"*.PININFO {pin}:{letter} ({path} line {n})"
        got = kinds.get(pin, {"DIRECTION": [], "USE": [], "line": "?"})
        at = f"{lef_path} line {got['line']}"
        for key, want in (("DIRECTION", (want_dir,)), ("USE", want_use)):
            stated = got[key]
            if len(stated) != 1:
                problems.append(f"{name}: PIN {pin} ({at}) states {key} "
                                f"{len(stated)} times ({' / '.join(stated) or 'none'}); "
                                f"{rule} asks for one {key} {' or '.join(want)}")
            elif stated[0] not in want:
                problems.append(f"{name}: PIN {pin} ({at}) is {key} {stated[0]} in the LEF "
                                f"but {rule} asks for {key} {' or '.join(want)}")
    for pin in sorted(set(letters) - set(kinds) - set(lef_macro["pins"])):
        problems.append(f"{name}: *.PININFO pin {pin} ({path} line {letters[pin][1]}) has no "
                        f"PIN in {lef_path}")
    return problems


def check_pin_kinds_lef(lef_path, cells):
    """Problems between every cell's *.PININFO and its macro's PIN DIRECTION / USE in the
    LEF at lef_path (no GDS needed); [] when they agree."""
    macros = parse_lef(Path(lef_path).read_text())
    problems = []
    for c in cells:
        if c.name not in macros:
            problems.append(f"{c.name}: no MACRO in {lef_path}")
            continue
        problems += check_pin_kinds(c.name, macros[c.name], c, lef_path)
    return problems


def check_lef(lef_path, gds_dir_or_gds, cells, rules=None):
    """Problems (strings) between the LEF and the GDS, and between the LEF's pins and the
    cells' *.PININFO (cells: parsed CDL, their text read for it); [] when they agree."""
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
        problems += check_pin_kinds(name, macros[name], c, lef_path)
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
