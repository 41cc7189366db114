"""Abstract view (LEF 5.8) of the row cells, written from their channel plans.

The plan already holds every rectangle in nm, so the LEF needs no GDS read: pins are the
plan's Metal1.pin boxes, every other Metal1, Via1 and Metal2 rectangle is an obstruction. Output is
sorted and fixed-format so that a regenerated file is byte-identical (lib/ is committed).

    python -m shtick.views.lef BUILD_DIR cells/row.cdl OUT.lef
"""
import json
import sys
from pathlib import Path

from shtick.views.domino import Domino, Switch, classify
from shtick.views.logic import Logic

LIBRARY = "shtick_hv"
# Layers whose shapes a router must avoid: Metal1 beside the pins, and the Metal2 (with its
# Via1) that a cell's internal nets take where Metal1 cannot carry them.
OBS_LAYERS = ("Metal1", "Via1", "Metal2")
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "INOUT", "G": "INOUT"}


def um(v_nm):
    """nm -> um text with 3 decimals (the kit's grid is 5 nm, so this is exact)."""
    return f"{v_nm / 1000:.3f}"


def rect(box):
    return "RECT " + " ".join(um(v) for v in box) + " ;"


def macro_class(cell, plan):
    """LEF CLASS: placers treat taps, fillers and ties specially (tapcell, filler_placement,
    tie insertion), so those roles are named; everything else (logic, decap) is CORE."""
    role = plan.get("role", "logic")
    if role == "tap":
        return "CORE WELLTAP"
    if role == "fill":
        return "CORE SPACER"
    lg = Logic(cell)
    if cell.devices and len(lg.outputs) == 1 and not lg.inputs:
        f = lg.function(lg.outputs[0])
        if f in ("1", "0"):
            return "CORE TIEHIGH" if f == "1" else "CORE TIELOW"
    return "CORE"


def merge_rects(rects):
    """Join rectangles that touch along a full common edge (same x-span stacked in y, or
    same y-span side by side): the plan splits stubs at via landings, the LEF need not."""
    rects = sorted(set(map(tuple, rects)))
    changed = True
    while changed:
        changed = False
        for i, a in enumerate(rects):
            for j in range(i + 1, len(rects)):
                b = rects[j]
                m = None
                if a[0] == b[0] and a[2] == b[2] and a[1] <= b[3] and b[1] <= a[3]:
                    m = (a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))
                elif a[1] == b[1] and a[3] == b[3] and a[0] <= b[2] and b[0] <= a[2]:
                    m = (min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
                if m:
                    rects = sorted(set(rects[:i] + rects[i + 1:j] + rects[j + 1:] + [m]))
                    changed = True
                    break
            if changed:
                break
    return rects


def clock_pins(cell):
    """Pins a clock drives: a domino gate's CLK/CLKB and the FCR switch's gate (USE CLOCK, so
    that a flow treats their nets as clock nets)."""
    kind = classify(cell)
    if kind == "flop":
        from shtick.views.tspc import Flop
        return {Flop(cell).clock}
    if kind == "domino":
        return {Domino(cell).clock}
    if kind == "switch":
        return {Switch(cell).gate}
    if kind == "fsm":
        from shtick.views.fsm import StateMachine
        return {StateMachine(cell).clock}
    return set()


def write_macro(cell, plan, frame):
    name = cell.name
    out = [f"MACRO {name}",
           f"  CLASS {macro_class(cell, plan)} ;",
           "  ORIGIN 0 0 ;",
           f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {um(plan['width_nm'])} BY {um(plan['height_nm'])} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {frame.template['row']['site']} ;"]
    pin_boxes = {}
    for p in plan["pins"]:
        pin_boxes.setdefault(p["net"], []).append(p)
    # pins in the .SUBCKT header order, so the file reads like the netlist
    clocks = clock_pins(cell)
    for net in [n for n in cell.pins if n in pin_boxes]:
        ps = pin_boxes[net]
        use = next((p["use"] for p in ps if "use" in p),
                   "CLOCK" if net in clocks else "SIGNAL")
        out += [f"  PIN {net}",
                f"    DIRECTION {DIRECTION[cell.directions.get(net, 'B')]} ;",
                f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")     # rails join by abutment in the row
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        {rect(p['box'])}" for p in sorted(ps, key=lambda p: p["box"])]
        out += ["    END", f"  END {net}"]
    pins = {tuple(p["box"]) for p in plan["pins"] if p["layer"] == "Metal1.pin"}
    obs = {layer: [s[1:5] for s in plan["shapes"] if s[0] == layer and tuple(s[1:5]) not in pins]
           for layer in OBS_LAYERS}
    if any(obs.values()):
        out.append("  OBS")
        for layer in OBS_LAYERS:
            if obs[layer]:
                out.append(f"    LAYER {layer} ;")
                out += [f"      {rect(r)}" for r in merge_rects(obs[layer])]
        out.append("  END")
    out += [f"END {name}", ""]
    return out


def write_lef(plans, cells, frame):
    """LEF text for `cells` (parsed CDL) from `plans` ({cell: plan dict})."""
    site = frame.template["row"]["site"]
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
           f"SITE {site}",
           "  CLASS CORE ;",
           "  SYMMETRY Y ;",       # rows flip about x: VDD/VSS rails are shared
           f"  SIZE {um(frame.site)} BY {um(frame.height)} ;",
           f"END {site}", ""]
    for c in sorted(cells, key=lambda c: c.name):
        out += write_macro(c, plans[c.name], frame)
    out += ["END LIBRARY", ""]
    return "\n".join(out)


def load_plans(build_dir, cells):
    return {c.name: json.loads((Path(build_dir) / f"{c.name}.plan.json").read_text())
            for c in cells}


def main(argv=None):
    from shtick.build import read_cells
    from shtick.tech.frame import load_frame
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        print("usage: python -m shtick.views.lef BUILD_DIR NETLIST.cdl OUT.lef", file=sys.stderr)
        return 2
    build_dir, netlist, out = args
    frame = load_frame()
    cells = read_cells(netlist, frame)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(write_lef(load_plans(build_dir, cells), cells, frame))
    return 0


if __name__ == "__main__":
    sys.exit(main())
