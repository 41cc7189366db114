"""Cells in the surroundings they live in: between tap cells, and in abutted rows.

Our cells carry no well or substrate ties (the tap cell does), so the kit's DRC (latch-up
rules) and LVS (bulk nets) judge a cell only between taps, as a row places it.
"""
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


def abutment_array(name, plans, tap_plan, tap_pitch):
    """A normal row above a flipped row (sharing the VSS rail), every cell side by side,
    taps at both ends and wherever the next cell would end farther than tap_pitch (nm) from
    the last tap, as the tap policy places them."""
    order, since = [tap_plan], 0
    for p in plans:
        if since + p["width_nm"] > tap_pitch:
            order.append(tap_plan)
            since = 0
        order.append(p)
        since += p["width_nm"]
    order.append(tap_plan)
    insts, x = [], 0
    for p in order:
        insts.append((p["cell"], x, 0, False))
        insts.append((p["cell"], x, 0, True))      # mirrored about y = 0: the row below
        x += p["width_nm"]
    h = order[0]["height_nm"]
    return container(name, insts, x, h, y0=-h)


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
