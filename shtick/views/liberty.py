"""Liberty (NLDM) view of the row, one file per corner, from the characterisation results.

    python -m shtick.views.liberty BUILD_DIR cells/row.cdl lib/ [--jobs N]

characterises every cell at tt and ss (shtick.characterise), then writes
lib/<library>.lib per corner, lib/shtick_hv_datasheet.json (the DC figures and the stated
specs they are held to) and BUILD_DIR/characterise.json (all raw results and wall times,
for the reports). Cell areas come from BUILD_DIR/CELL.plan.json (width x height).

Units: ns, pF, V, uA, kohm, pW; internal energy in pJ (pF x V^2). Timing thresholds 50 %,
slew 20-80 % (the kit's own). A non-unate arc is characterised at its first sensitising
side-input vector.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from shtick.characterise import corners as C
from shtick.characterise import specs
from shtick.characterise.netlist import NETLIST_SOURCE
from shtick.characterise.characterise import characterise_library, save, workers
from shtick.netlist.cdl import parse_cdl
from shtick.views.logic import Logic

DELAY_T, POWER_T = "delay_7x7", "power_7x7"
_TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def cell_area(build_dir, name):
    plan = json.loads((Path(build_dir) / f"{name}.plan.json").read_text())
    return plan["width_nm"] * plan["height_nm"] / 1e6


def _num(x):
    return f"{x:.6g}"


def _list(xs):
    return '"' + ", ".join(_num(x) for x in xs) + '"'


def _table(name, template, rows, ind):
    vals = f",\\\n{ind}    ".join(_list(r) for r in rows)
    return [f"{ind}{name} ({template}) {{", f"{ind}  values ( \\", f"{ind}    {vals} \\",
            f"{ind}  );", f"{ind}}}"]


class _Out:
    def __init__(self):
        self.lines, self.depth = [], 0

    def __call__(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, head):
        self(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self("}")


def _when(inputs, state):
    return "&".join(("" if b == "1" else "!") + p for p, b in zip(inputs, state))


def _header(o, corner):
    lib = corner.library
    o.open(f"library ({lib})")
    for line in (
        f'comment : "shtick_hv row, sg13_hv devices, {corner.section} {corner.vdd:g} V '
        f'{corner.temp:g} C; characterised with ngspice by shtick.characterise";',
        "delay_model : table_lookup;", "in_place_swap_mode : match_footprint;",
        'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1uA";',
        'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1pW";',
        "capacitive_load_unit (1, pf);",
        f"nom_process : {corner.process:g};", f"nom_temperature : {corner.temp:g};",
        f"nom_voltage : {corner.vdd:g};",
        f"voltage_map (VDD, {corner.vdd:g});", "voltage_map (VSS, 0);",
        *[f"input_threshold_pct_{e} : {C.DELAY_PCT:g};" for e in ("rise", "fall")],
        *[f"output_threshold_pct_{e} : {C.DELAY_PCT:g};" for e in ("rise", "fall")],
        *[f"slew_lower_threshold_pct_{e} : {C.SLEW_LO_PCT:g};" for e in ("rise", "fall")],
        *[f"slew_upper_threshold_pct_{e} : {C.SLEW_HI_PCT:g};" for e in ("rise", "fall")],
        "slew_derate_from_library : 1;",
        "default_cell_leakage_power : 0;", "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;", "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;", "default_leakage_power_density : 0;",
        f"default_max_transition : {_num(C.INDEX_SLEW_NS[-1])};",
        f"default_max_capacitance : {_num(C.INDEX_LOAD_PF[-1])};",
    ):
        o(line)
    o.open(f"operating_conditions ({lib})")
    o(f"process : {corner.process:g};")
    o(f"temperature : {corner.temp:g};")
    o(f"voltage : {corner.vdd:g};")
    o("tree_type : balanced_tree;")
    o.close()
    o(f"default_operating_conditions : {lib};")
    for name, var1 in ((DELAY_T, "input_net_transition"), (POWER_T, "input_transition_time")):
        o.open(("lu_table_template" if name == DELAY_T else "power_lut_template")
               + f" ({name})")
        o(f"variable_1 : {var1};")
        o("variable_2 : total_output_net_capacitance;")
        o(f"index_1 ({_list(C.INDEX_SLEW_NS)});")
        o(f"index_2 ({_list(C.INDEX_LOAD_PF)});")
        o.close()


def _cell(o, cell, res, area):
    lg = Logic(cell)
    o.open(f"cell ({cell.name})")
    o(f"area : {_num(area)};")
    if res["kind"] == "empty":
        role = dict(tap="is_tap_cell", fill="is_filler_cell")
        o(f"{role.get(_role(cell), 'is_filler_cell')} : true;")
    if res["kind"] == "decap":
        o("is_decap_cell : true;")
    leak = res["leakage"]
    o(f"cell_leakage_power : {_num(sum(leak.values()) / len(leak))};")
    if lg.inputs:
        for state, value in leak.items():
            o.open("leakage_power ()")
            o(f"value : {_num(value)};")
            o(f'when : "{_when(lg.inputs, state)}";')
            o("related_pg_pin : VDD;")
            o.close()
    for pg, kind in ((lg.vdd, "primary_power"), (lg.vss, "primary_ground")):
        o.open(f"pg_pin ({pg})")
        o(f"pg_type : {kind};")
        o(f"voltage_name : {'VDD' if kind == 'primary_power' else 'VSS'};")
        o.close()
    for p in lg.inputs:
        cap = res["pins"][p]
        o.open(f"pin ({p})")
        o("direction : input;")
        o(f"related_power_pin : {lg.vdd};")
        o(f"related_ground_pin : {lg.vss};")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            o(f"{k} : {_num(cap[k])};")
        o.close()
    for p in lg.outputs:
        o.open(f"pin ({p})")
        o("direction : output;")
        o(f'function : "{lg.function(p)}";')
        o(f"related_power_pin : {lg.vdd};")
        o(f"related_ground_pin : {lg.vss};")
        arcs = [a for a in res["arcs"] if a["output"] == p]
        if arcs:
            o(f"max_capacitance : {_num(C.INDEX_LOAD_PF[-1])};")
            o(f"max_transition : {_num(C.INDEX_SLEW_NS[-1])};")
        for a in arcs:
            o.open("timing ()")
            o(f'related_pin : "{a["input"]}";')
            o(f"timing_sense : {a['sense']};")
            o("timing_type : combinational;")
            for t in _TIMING:
                o.lines += _table(t, DELAY_T, a[t], "  " * o.depth)
            o.close()
        for a in arcs:
            o.open("internal_power ()")
            o(f'related_pin : "{a["input"]}";')
            o("related_pg_pin : VDD;")
            for t in ("rise_power", "fall_power"):
                o.lines += _table(t, POWER_T, a[t], "  " * o.depth)
            o.close()
        o.close()
    o.close()


def _role(cell):
    m = re.search(r"^\*\.ROLE\s+(\w+)", cell.text, re.M | re.I)
    return m.group(1).lower() if m else None


def liberty_text(cells, results, build_dir, corner):
    o = _Out()
    _header(o, corner)
    for cell in cells:
        _cell(o, cell, results[cell.name], cell_area(build_dir, cell.name))
    o.close()
    return "\n".join(o.lines) + "\n"


def datasheet(cells, results, build_dir):
    """The DC figures of every cell per corner, and the stated specs (shtick.characterise
    .specs) the tie, decap, tap and fill checks hold them to."""
    sheet = {"specs": {k: getattr(specs, k) for k in dir(specs) if k.isupper()},
             "corners": {}}
    for k, res in results.items():
        corner = C.CORNERS[k]
        sheet["corners"][corner.library] = {
            name: {key: r[key] for key in ("kind", "pins", "leakage", "supply_cap_pf",
                                             "tie_dc") if key in r}
            | {"area_um2": round(cell_area(build_dir, name), 6)}
            for name, r in res.items()}
    return sheet


def write(cells, results, build_dir, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for k, res in results.items():
        corner = C.CORNERS[k]
        p = out_dir / f"{corner.library}.lib"
        p.write_text(liberty_text(cells, res, build_dir, corner))
        paths.append(p)
    (out_dir / "shtick_hv_datasheet.json").write_text(
        json.dumps(datasheet(cells, results, build_dir), indent=1, sort_keys=True) + "\n")
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m shtick.views.liberty")
    ap.add_argument("build_dir")
    ap.add_argument("cdl")
    ap.add_argument("out_dir")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (cores)")
    ap.add_argument("--corners", default="tt,ss")
    args = ap.parse_args(argv)
    cells = parse_cdl(args.cdl)
    t0 = time.monotonic()
    results = characterise_library(args.cdl, args.build_dir, args.corners.split(","),
                                   args.jobs)
    wall = time.monotonic() - t0
    save({"wall_s": round(wall, 1), "workers": args.jobs or workers(),
          "netlist": NETLIST_SOURCE,
          "results": results},
         Path(args.build_dir) / "characterise.json")
    for p in write(cells, results, args.build_dir, args.out_dir):
        print(p)
    print(f"characterised {len(cells)} cells x {len(results)} corners in {wall:.1f} s "
          f"on {args.jobs or workers()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
