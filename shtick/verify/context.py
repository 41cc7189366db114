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


def context_tap():
    return parse_cdl_text(TAP_CDL, path="<built-in tap>")[0]


def between_taps(name, cell_plan, tap_plan):
    """TAP | CELL | TAP in one row."""
    tw, cw = tap_plan["width_nm"], cell_plan["width_nm"]
    return container(name, [(tap_plan["cell"], 0, 0, False), (cell_plan["cell"], tw, 0, False),
                            (tap_plan["cell"], tw + cw, 0, False)], tw + cw + tw, cell_plan["height_nm"])


def abutment_array(name, plans, tap_plan):
    """A normal row above a flipped row (sharing the VSS rail), every cell side by side,
    taps at both ends, as a library designer's row would hold them."""
    order = [tap_plan] + list(plans) + [tap_plan]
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


def lvs_cdl(cell, name):
    """The cell's own hand-written subckt, renamed to its context cell."""
    lines = cell.text.splitlines()
    head = lines[0].split()
    head[1] = name
    return "\n".join([" ".join(head)] + lines[1:]) + "\n"
