"""Cells in the surroundings they live in: between tap cells, and in abutted rows.

Our cells carry no well or substrate ties (the tap cell does), so the kit's DRC (latch-up
rules) and LVS (bulk nets) judge a cell only between taps, as a row places it.
"""
import csv

from shtick.errors import ShtickError
from shtick.netlist.cdl import parse_cdl_text

TAP_CDL = """.SUBCKT shtick_ctx_tap VDD VSS
*.PININFO VDD:P VSS:G
*.ROLE tap
*.SITES 2
.ENDS
"""


PROBE_CDL = """.SUBCKT shtick_ctx_probe{k} Y{k} A{k} VDD VSS
*.PININFO A{k}:I Y{k}:O VDD:P VSS:G
MN{k} Y{k} A{k} VSS VSS sg13_hv_nmos w={wn}u l={l}u
MP{k} Y{k} A{k} VDD VDD sg13_hv_pmos w={wp}u l={l}u
.ENDS
"""


def context_tap():
    return parse_cdl_text(TAP_CDL, path="<built-in tap>")[0]


def probes(template):
    """Two probe inverters (pins A1/Y1 and A2/Y2) for the LVS of device-free cells."""
    v, l = template["verify"], template["devices"]["l"]
    return [parse_cdl_text(PROBE_CDL.format(k=k, wn=v["probe_wn"], wp=v["probe_wp"], l=l),
                           path="<built-in probe>")[0] for k in (1, 2)]


def unlabelled_rails(plan):
    rails = {p["net"] for p in plan["pins"] if p.get("use")}
    plan["labels"] = [l for l in plan["labels"] if l["text"] not in rails]
    plan["pins"] = [p for p in plan["pins"] if p["net"] not in rails]
    return plan


def row_of(name, plans, height):
    """Plans side by side in one row."""
    insts, x = [], 0
    for p in plans:
        insts.append((p["cell"], x, 0, False))
        x += p["width_nm"]
    return container(name, insts, x, height)


def probe_cdl(cell, name, probe_cells):
    """The device-free cell's pins plus the probes' devices, flat, as the context holds them."""
    pins = list(cell.pins) + [p for pc in probe_cells for p in pc.pins if p not in cell.pins]
    lines = [f".SUBCKT {name} " + " ".join(pins)]
    for pc in probe_cells:
        lines += [l for l in pc.text.splitlines() if l[:1].upper() == "M"]
    return "\n".join(lines + [".ENDS"]) + "\n"


def between_taps(name, cell_plan, tap_plan):
    """TAP | CELL | TAP in one row. The context names its own nets after the cell's ports
    (a label over each of the cell's pin labels), so LVS pairs them with the wrapper's ports
    (lvs_cdl) by name, and the wrapper pairs them with the schematic's ports by position."""
    tw, cw = tap_plan["width_nm"], cell_plan["width_nm"]
    ctx = container(name, [(tap_plan["cell"], 0, 0, False), (cell_plan["cell"], tw, 0, False),
                           (tap_plan["cell"], tw + cw, 0, False)], tw + cw + tw, cell_plan["height_nm"])
    ctx["labels"] = [dict(l, x=l["x"] + tw) for l in cell_plan["labels"] if l["layer"] == "Metal1.text"]
    return ctx


FILL_CDL = """.SUBCKT shtick_ctx_fill VDD VSS
*.PININFO VDD:P VSS:G
*.ROLE fill
*.SITES 1
.ENDS
"""


def context_fill():
    """A one-site fill: the facing rows of the abutment array fill with it to any site."""
    return parse_cdl_text(FILL_CDL, path="<built-in fill>")[0]


def row_order(plans, tap_plan, tap_pitch):
    """Every plan side by side, taps at both ends and wherever the next cell would end
    farther than tap_pitch (nm) from the last tap, as the tap policy places them:
    [(plan, x)] and the row's width."""
    order, since = [tap_plan], 0
    for p in plans:
        if since + p["width_nm"] > tap_pitch:
            order.append(tap_plan)
            since = 0
        order.append(p)
        since += p["width_nm"]
    order.append(tap_plan)
    out, x = [], 0
    for p in order:
        out.append((p, x))
        x += p["width_nm"]
    return out, x


def facing_order(row, taps, fill):
    """The row that faces `row` across a rail: every cell that is not a tap faced by taps
    (`taps`, in turn) over its whole width, and every tap faced by fill (one site each), so
    that taps meet taps corner to corner at the ends of each (a tap that overhangs a cell's
    end by a site meets the next tap half over). [(plan, x)]."""
    out, c = [], 0
    n = 0
    for p, x in row:
        end = x + p["width_nm"]
        if p["role"] == "tap":
            while c < end:
                out.append((fill, c))
                c += fill["width_nm"]
        else:
            while c < end:
                t = taps[n % len(taps)]
                n += 1
                out.append((t, c))
                c += t["width_nm"]
    return out


def abutment_array(name, plans, tap_plan, tap_pitch, fill_plan, facing_taps=None):
    """Rows of the cells as a placer abuts them, flipped rows sharing each rail:

        y = 2H..3H   the cells' row (R0), across its VSS edge from the facing row
        y =  H..2H   the facing row (flipped): taps across every cell, fill across every tap
        y =  0.. H   the cells' row (R0): every cell side by side, taps as the policy places them
        y = -H.. 0   the cells' row flipped, sharing the VSS edge: every cell faces itself

    So every cell faces a tap across its VDD edge and across its VSS edge over its whole width,
    every tap faces fill with taps corner to corner beside it across both rails, and every cell
    faces its own mirror image across VSS. `facing_taps` (the netlist's own tap cells; the
    context tap when none) face the cells; `fill_plan` is a one-site fill (context_fill)."""
    row, width = row_order(plans, tap_plan, tap_pitch)
    h = tap_plan["height_nm"]
    facing = facing_order(row, facing_taps or [tap_plan], fill_plan)
    insts = []
    for p, x in row:
        insts.append((p["cell"], x, 0, False))
        insts.append((p["cell"], x, 0, True))       # mirrored about y = 0: the row below
        insts.append((p["cell"], x, 2 * h, False))  # the row above the facing row
    for p, x in facing:
        insts.append((p["cell"], x, 2 * h, True))   # mirrored, between y = h and 2h
    width = max(width, max(x + p["width_nm"] for p, x in facing))
    return container(name, insts, width, 3 * h, y0=-h)


def container(name, instances, width, height, y0=0):
    return {"cell": name, "role": "context", "width_nm": width, "height_nm": height,
            "instances": [list(i) for i in instances], "shapes": [], "pins": [], "labels": [],
            "bbox_nm": [0, y0, width, height]}


def lvs_cdl(cell, name, interface=None):
    """The schematic LVS compares the context `name` with: the cell's subckt as written,
    and a wrapper `name` whose ports are the cell's interface (its ports in the order the
    designer's CDL states them, which every view carries) and which instantiates the cell
    by position in that order. Pins pair by name at the wrapper and by position inside it,
    so a .SUBCKT line whose port order is not the interface's wires the wrong nets and LVS
    fails."""
    ports = list(interface or cell.pins)
    lines = cell.text.splitlines()
    return "\n".join(lines + ["", f".SUBCKT {name} " + " ".join(ports),
                               f"XWRAP {' '.join(ports)} {cell.name}", ".ENDS"]) + "\n"


ORIENTATIONS = ("R0", "MX", "MY", "R180")   # MX: mirrored top to bottom (a flipped row)


def read_arrangement(path, names, grid):
    """A designer's arrangement of the netlist's cells, to be checked by the kit's DRC in the
    build's one run: a CSV `cell,x_um,y_um,orientation`, (x, y) the lower-left corner of the
    cell's box after placement, orientation one of ORIENTATIONS. -> [(cell, x, y, orient)]
    in nm. A bad line is refused naming the file, the line and the problem."""
    rows = []
    with open(path, newline="") as fh:
        lines = list(csv.reader(fh))
    head = [h.strip() for h in (lines[0] if lines else [])]
    if head != ["cell", "x_um", "y_um", "orientation"]:
        raise ShtickError(f"header must be cell,x_um,y_um,orientation, not {','.join(head)!r}",
                          path=path, line=1, rule="arrangement")
    for n, f in enumerate(lines[1:], start=2):
        if not f or not "".join(f).strip():
            continue
        if len(f) != 4:
            raise ShtickError(f"{len(f)} fields where cell,x_um,y_um,orientation are 4",
                              path=path, line=n, rule="arrangement")
        cell, xs, ys, orient = (v.strip() for v in f)
        if cell not in names:
            raise ShtickError(f"{cell!r} is no cell of the netlist", path=path, line=n,
                              cell=cell, rule="arrangement")
        if orient not in ORIENTATIONS:
            raise ShtickError(f"orientation {orient!r} is none of {', '.join(ORIENTATIONS)}",
                              path=path, line=n, cell=cell, rule="arrangement")
        xy = []
        for v in (xs, ys):
            try:
                nm = float(v) * 1000
            except ValueError:
                raise ShtickError(f"{v!r} is not a number of um", path=path, line=n, cell=cell,
                                  rule="arrangement") from None
            if abs(nm - round(nm)) > 1e-6 or round(nm) % grid:
                raise ShtickError(f"{v} um is off the {grid / 1000} um manufacturing grid",
                                  path=path, line=n, cell=cell, rule="grid")
            xy.append(int(round(nm)))
        rows.append((cell, xy[0], xy[1], orient))
    if not rows:
        raise ShtickError("no placement", path=path, rule="arrangement")
    return rows


def arrangement(name, placed, plans):
    """The container of an arrangement (read_arrangement): each cell's lower-left corner
    where the CSV puts it, whatever its orientation."""
    insts, x0, y0, x1, y1 = [], None, None, None, None
    for cell, x, y, orient in placed:
        w, h = plans[cell]["width_nm"], plans[cell]["height_nm"]
        dx = w if orient in ("MY", "R180") else 0
        dy = h if orient in ("MX", "R180") else 0
        insts.append([cell, x + dx, y + dy, orient])
        x0 = x if x0 is None else min(x0, x)
        y0 = y if y0 is None else min(y0, y)
        x1 = x + w if x1 is None else max(x1, x + w)
        y1 = y + h if y1 is None else max(y1, y + h)
    return {"cell": name, "role": "context", "width_nm": x1 - x0, "height_nm": y1 - y0,
            "instances": insts, "shapes": [], "pins": [], "labels": [],
            "bbox_nm": [x0, y0, x1, y1]}
