"""Characterise cells: one Bench (one ngspice process) per cell and corner, run in a process
pool; results are plain dicts (JSON) that the Liberty writer and the reports read."""
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from shtick import cores
from shtick.characterise import corners as C
from shtick.characterise import specs
from shtick.characterise.bench import Bench, Point
from shtick.netlist.cdl import parse_cdl
from shtick.views.domino import classify
from shtick.views.logic import Logic

_EDGE = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
         "rise_power", "fall_power")


def sig(x):
    """6 significant digits, and no negative zero: the figures printed to every file."""
    return float(f"{x:.6g}") + 0.0


def kind(cell):
    """logic, tie, decap or empty (tap/fill: no devices)."""
    lg = Logic(cell)
    if not cell.devices:
        return "empty"
    if lg.outputs and not lg.inputs:
        return "tie"
    if not lg.outputs:
        return "decap"
    return "logic"


def timing_points(bench, slews=C.INDEX_SLEW_NS, loads=C.INDEX_LOAD_PF):
    return [Point(f"{a} {i} {j}", a, s, c) for a in range(len(bench.arcs))
            for i, s in enumerate(slews) for j, c in enumerate(loads)]


def edge_values(vdd, first, load_pf, vals):
    """One timing line -> {cell_rise: ns, ..., rise_power: pJ, q_rise/q_fall: pC} with the
    output levels checked settled. Internal energy: supply energy minus the energy the
    load draws (C V^2 on a rising output, none on a falling one), since Liberty's switching
    power (1/2 C V^2 per toggle) already accounts for it."""
    out = {}
    for n, oedge in enumerate((first, "fall" if first == "rise" else "rise")):
        d, s, e, q, v = vals[5 * n:5 * n + 5]
        settled = v if oedge == "rise" else vdd - v
        if abs(settled - vdd) > 0.01 * vdd:
            raise RuntimeError(f"output not settled after the {oedge} edge ({v:.4g} V)")
        energy = -e * vdd - (load_pf * 1e-12 * vdd ** 2 if oedge == "rise" else 0.0)
        out[f"cell_{oedge}"] = d * 1e9
        out[f"{oedge}_transition"] = s * 1e9
        out[f"{oedge}_power"] = energy * 1e12
        # input charge of this half: input rises in the first half, falls in the second
        out["q_" + ("rise" if n == 0 else "fall")] = abs(q) * 1e12
    return out


def characterise_cell(cell, corner, build_dir=None):
    if classify(cell):      # clocked dynamic cells and the FCR switch: their own benches
        from shtick.characterise.dynamic import characterise
        return characterise(cell, corner, build_dir)
    t0 = time.monotonic()
    b = Bench(cell, corner, build_dir)
    k = kind(cell)
    res = {"cell": cell.name, "corner": corner.name, "library": corner.library,
           "vdd": corner.vdd, "temp": corner.temp, "kind": k,
           "index_slew_ns": list(C.INDEX_SLEW_NS), "index_load_pf": list(C.INDEX_LOAD_PF),
           "arcs": [], "pins": {}, "leakage": {}}
    if k == "logic":
        for p in timing_points(b):
            b.add_timing(p)
    b.add_leakage()
    if k in ("decap", "tie", "empty"):
        b.add_supply_cap()
    if k == "tie":
        for out in b.logic.outputs:
            high = b.logic.function(out) == "1"
            for cur in (0.0, specs.TIE_CURRENT_A):
                b.add_tie_dc(out, cur if high else -cur)   # tiehi sources, tielo sinks
    rows = b.run()
    n = len(C.INDEX_SLEW_NS), len(C.INDEX_LOAD_PF)
    tables = [{e: [[None] * n[1] for _ in range(n[0])] for e in _EDGE + ("q_rise", "q_fall")}
              for _ in b.arcs]
    for tag, vals in rows:
        if tag[0] == "T":
            a, i, j = map(int, tag[1:4])
            try:
                ev = edge_values(corner.vdd, tag[4], float(tag[5]), vals)
            except RuntimeError as e:
                raise RuntimeError(f"{cell.name} {corner.name} arc {b.arcs[a]} "
                                   f"point ({i},{j}): {e}") from None
            for key, val in ev.items():
                tables[a][key][i][j] = sig(val)
        elif tag[0] == "L":
            res["leakage"][tag[1]] = sig(specs.leakage_pw(vals[0], f"{cell.name} {tag}"))      # pW
        elif tag[0] == "C":
            res["supply_cap_pf"] = sig(vals[0] * 1e12)
        elif tag[0] == "D":
            res.setdefault("tie_dc", []).append(
                {"pin": tag[1], "current_a": sig(float(tag[2])), "v": sig(vals[0])})
    for (inp, out, sense), t in zip(b.arcs, tables):
        res["arcs"].append({"input": inp, "output": out, "sense": sense,
                            **{e: t[e] for e in _EDGE}})
        i, j = C.CAP_POINT
        pin = res["pins"].setdefault(inp, {})
        if not pin:     # first arc of the input sets its capacitance (same point each run)
            rc, fc = t["q_rise"][i][j] / corner.vdd, t["q_fall"][i][j] / corner.vdd
            pin.update(rise_capacitance=sig(rc), fall_capacitance=sig(fc),
                       capacitance=sig((rc + fc) / 2))
    res["wall_s"] = round(time.monotonic() - t0, 2)
    return res


def _job(args):
    cdl, name, corner, build_dir = args
    cell = next(c for c in parse_cdl(cdl) if c.name == name)
    return characterise_cell(cell, C.CORNERS[corner], build_dir)


def workers():
    return cores.jobs()


def characterise_library(cdl, build_dir=None, corners=("tt", "ss"), jobs=None):
    """{corner: {cell: result}} for every cell of the CDL file, cells and corners in
    parallel. Longest jobs (most arcs) first so the pool ends together."""
    cells = parse_cdl(cdl)
    order = sorted(cells, key=lambda c: (-len(c.devices), c.name))
    todo = [(str(cdl), c.name, k, build_dir) for c in order for k in corners]
    out = {k: {} for k in corners}
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
        for (_, name, k, _), r in zip(todo, pool.map(_job, todo)):
            out[k][name] = r
    # dicts in CDL order so every writer sees one order
    return {k: {c.name: out[k][c.name] for c in cells} for k in corners}


def save(results, path):
    Path(path).write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
