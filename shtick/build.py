"""One pipeline, end to end: CDL -> plan -> GDS -> kit DRC and LVS -> per-cell report.

Nothing is written until every cell of the netlist has parsed and planned, so a bad input
leaves no half-written output. Verification batches the kit's DRC (one GDS, one run) and
runs LVS per cell in parallel.
"""
import json
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from shtick import cores
from shtick.draw.gds import draw
from shtick.errors import NoPlanError, ShtickError
from shtick.netlist.cdl import parse_cdl
from shtick.plan import route
from shtick.plan import plan as planner
from shtick.plan.plan import plan_cell
from shtick.tech.frame import load_frame
from shtick.topology.fold import check_fold, fold
from shtick.verify import context
from shtick.verify.kit_drc import drc_by_cell
from shtick.verify.kit_lvs import run_lvs_many
from shtick.verify.deck import deck_checked, run_deck

BATCH = "SHTICK_DRC_BATCH"
ARRAY = "SHTICK_ROW_ARRAY"
ARRANGEMENT = "shtick_ctx_arrangement"


def read_cells(netlist, frame):
    r = frame.rules
    cells = parse_cdl(netlist, min_l={"n": r["Gat_a3"], "p": r["Gat_a4"]}, grid=frame.grid / 1000)
    for c in cells:
        for d in c.devices:
            check_length(d, c, frame)
        if c.name.endswith("__ctx") or c.name in (BATCH, ARRAY) \
                or c.name.startswith("shtick_ctx_"):
            raise ShtickError("cell name is reserved by shtick", cell=c.name, line=c.line, path=c.path)
    return cells


def check_length(d, c, frame):
    """A device's drawn gate length: the row's (template devices.l) or a longer one up to the
    template's devices.l_max (a weak keeper of minimum width), on the manufacturing grid.
    The kit's minimum (Gat.a3 / Gat.a4) is checked by the CDL reader."""
    l = d.l * 1000
    where = dict(cell=c.name, line=d.line, path=c.path)
    if abs(l - round(l)) > 1e-6 or round(l) % frame.grid:
        raise ShtickError(f"{d.name}: l={d.l}u is off the {frame.grid / 1000}u manufacturing grid",
                          rule="grid", **where)
    if round(l) < frame.l:
        raise ShtickError(f"{d.name}: l={d.l}u is shorter than the row's drawn gate length "
                          f"{frame.l / 1000}u", rule="devices.l (template)", **where)
    if round(l) > frame.l_max:
        raise ShtickError(f"{d.name}: l={d.l}u is longer than the longest gate the template "
                          f"allows, {frame.l_max / 1000}u", rule="devices.l_max (template)", **where)


def progress(cell, stage, text):
    """One line per cell and stage on stderr, as the build goes."""
    print(f"shtick: {cell}: {stage}: {text}", file=sys.stderr, flush=True)


def _plan_timed(cell, frame):
    route.SOLVES.clear()
    planner.SEARCH.clear()
    t = time.monotonic()
    try:
        plan = plan_cell(cell, frame)
    except NoPlanError as e:
        plan = e        # the caller says so on its progress line, then stops or goes on
    work = cpsat_work(route.SOLVES)
    for s in planner.SEARCH[-1:]:
        work.update({"plan_layouts": s["layouts"], "plan_routed_layouts": s["routed_layouts"],
                     "plan_orders_refused": s["orders_refused_by_density"]
                     + s["orders_refused_by_relaxation"], "plan_bound_spent": s["bound_spent"]})
    return plan, time.monotonic() - t, work


def cpsat_work(solves):
    """The channel router's CP-SAT work for one cell: solves, deterministic time used (in
    total and by the largest solve), the limit of one solve, and how many solves stopped at
    that limit (FEASIBLE or UNKNOWN: no proof either way). Deterministic time is a count of
    work, the same on every machine, so these figures are reproducible."""
    return {"cpsat_solves": len(solves),
            "cpsat_det_time": float(f"{sum(s['det_time'] for s in solves):.6g}"),
            "cpsat_max_det_time": float(f"{max((s['det_time'] for s in solves), default=0):.6g}"),
            "cpsat_limit": max((s["limit"] for s in solves), default=route.DET_LIMIT),
            "cpsat_at_limit": sum(s["status"] in ("FEASIBLE", "UNKNOWN") for s in solves)}


def plan_all(cells, frame, jobs=1, work=None, failed=None):
    """{cell: plan}, {cell: seconds}. With jobs > 1 the cells are planned in parallel worker
    processes (each cell's plan depends on that cell alone, so the result is the same); the
    first bad cell in netlist order raises its ShtickError. `work`, a dict, receives each
    cell's CP-SAT work (cpsat_work) and plan search. With `failed`, a dict, a cell that
    cannot be made (NoPlanError) is put there with its error and the others go on."""
    plans, times = {}, {}
    keep = failed is not None

    def done(c, res):
        plan, dt, w = res
        times[c.name] = dt
        if work is not None:
            work[c.name] = w
        if isinstance(plan, NoPlanError):
            progress(c.name, "plan", f"cannot be made ({dt:.1f} s): {plan.problem}")
            if not keep:
                raise plan
            failed[c.name] = plan
            return
        plans[c.name] = plan
        progress(c.name, "plan", f"{plan['width_nm'] / 1000:g} um wide, "
                 f"{w.get('plan_layouts', 0)} layouts looked at ({w.get('plan_orders_refused', 0)} "
                 f"column orders refused unrouted), {w['cpsat_solves']} CP-SAT solves, {dt:.1f} s")
    if jobs > 1 and len(cells) > 1:
        ex = ProcessPoolExecutor(min(jobs, len(cells)))
        try:
            futures = [ex.submit(_plan_timed, c, frame) for c in cells]
            for c, f in zip(cells, futures):
                done(c, f.result())
        finally:
            ex.shutdown(cancel_futures=True)    # a refused cell stops the others at once
    else:
        for c in cells:
            done(c, _plan_timed(c, frame))
    return plans, times


def write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def build(netlist, out, jobs=None, verify=True, frame=None, array=True, keep_going=False,
          arrangements=()):
    """Build every subckt of `netlist` into `out`. Returns {cell: report}. A cell that
    cannot be made raises NoPlanError before anything is written; with keep_going the
    others are built and the refused cells are listed in build.json (`no_plan`).
    `arrangements`: CSV files of placements of the netlist's cells (context.read_arrangement),
    each checked by the kit's DRC in the same batch run (build.json `arrangement_drc_errors`,
    by file stem)."""
    start = time.monotonic()
    frame = frame or load_frame()
    cells = read_cells(netlist, frame)
    placed = {}
    for path in arrangements:
        stem = Path(path).stem
        if stem in placed:
            raise ShtickError(f"a second arrangement named {stem}", path=path, rule="arrangement")
        placed[stem] = context.read_arrangement(path, {c.name for c in cells}, frame.grid)
    jobs = jobs or cores.jobs()
    cpsat = {}
    failed = {} if keep_going else None
    plans, times = plan_all(cells, frame, jobs, cpsat, failed)
    cells = [c for c in cells if c.name in plans]
    out = Path(out)
    work = out / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    plan_paths = {}
    for name, p in plans.items():
        plan_paths[name] = work / f"{name}.plan.json"
        write_json(plan_paths[name], p)

    def draw_one(name):
        t = time.monotonic()
        draw([plan_paths[name]], work / f"{name}.gds", frame.rules, work)
        return time.monotonic() - t

    with ThreadPoolExecutor(jobs) as ex:
        for name, dt in zip(plans, ex.map(draw_one, list(plans))):
            times[name] += dt
            progress(name, "draw", f"{name}.gds ({dt:.1f} s)")

    reports = {}
    for c in cells:
        p = plans[c.name]
        reports[c.name] = {
            "cell": c.name, "role": p["role"],
            "width_um": p["width_nm"] / 1000, "height_um": p["height_nm"] / 1000,
            "area_um2": round(p["width_nm"] * p["height_nm"] / 1e6, 4),
            "sites": p["width_nm"] // frame.site,
            "drc_errors": None, "lvs_match": None,
            "build_time_s": round(times[c.name], 3),
            **cpsat[c.name],
        }
    if verify:
        verify_cells(cells, plans, work, frame, reports, jobs, array, placed)
    for c in cells:
        shutil.copyfile(work / f"{c.name}.gds", out / f"{c.name}.gds")
        shutil.copyfile(plan_paths[c.name], out / f"{c.name}.plan.json")
        write_json(out / f"{c.name}.report.json", reports[c.name])
    array_errors = reports.pop("__array__", None)
    arrangement_errors = reports.pop("__arrangements__", None)
    summary = {"netlist": str(netlist), "cells": len(cells), "jobs": jobs,
               "wall_time_s": round(time.monotonic() - start, 1),
               "clean": not failed and all(r["drc_errors"] == {} and r["lvs_match"]
                                           and r["deck_errors"] == {} for r in reports.values())
               if verify else None}
    if failed:
        summary["no_plan"] = {n: {"error": str(e), "build_time_s": round(times[n], 3), **cpsat[n]}
                              for n, e in failed.items()}
    if array_errors is not None:
        summary["array_drc_errors"] = array_errors
    if arrangement_errors is not None:
        summary["arrangement_drc_errors"] = arrangement_errors
    write_json(out / "build.json", {"summary": summary, "cells": reports})
    return reports, summary


def tap_pitch(frame):
    """Largest run of cells between two taps (nm): every Activ stays within LU.a (P+ in
    NWell to a well tie) and LU.b (N+ to a substrate tie) of a tap, with the template's
    margin; a tap serves both of its sides."""
    lu = min(frame.r["LU_a"], frame.r["LU_b"]) * frame.template["taps"]["lu_fraction"]
    return int(2 * lu) // frame.site * frame.site


def verify_cells(cells, plans, work, frame, reports, jobs, array=True, arrangements=None):
    """Kit DRC (one batch run), kit LVS and our deck of `cells`, each between taps; with
    `array`, the abutment array too (reports['__array__']); `arrangements` ({name: placements
    from context.read_arrangement}) are drawn from the same plans and checked in the same
    DRC run (reports['__arrangements__'])."""
    # The context's own cells carry no rail labels: the only VDD/VSS names are the cell's
    # own, so a rail the cell fails to carry splits a supply net and LVS sees it.
    tap = context.unlabelled_rails(plan_cell(context.context_tap(), frame))
    probe_cells = context.probes(frame.template)
    probes = [context.unlabelled_rails(plan_cell(pc, frame)) for pc in probe_cells]
    ctx_plans = [tap] + probes
    placements = []
    y = 0
    pitch = 3 * frame.height
    tops = []
    for c in cells:
        if c.devices:
            ctx = context.between_taps(c.name + "__ctx", plans[c.name], tap)
        else:   # nothing for LVS alone: between probe inverters (the tap is their only tie)
            row = [probes[0], plans[c.name], probes[1]]
            if plans[c.name]["role"] != "tap":
                row = [tap] + row + [tap]
            ctx = context.row_of(c.name + "__ctx", row, frame.height)
        ctx_plans.append(ctx)
        tops.append((ctx["cell"], 0, y, False))
        placements.append((c.name, (-1.0, y / 1000 - 0.5, ctx["width_nm"] / 1000 + 1.0,
                                    (y + frame.height) / 1000 + 0.5)))
        y += pitch

    def place(plan, key):
        """The context `plan` in the batch above what is placed, its markers under `key`."""
        nonlocal y
        x0, y0, x1, y1 = plan["bbox_nm"]
        dx, dy = -x0, y - y0
        ctx_plans.append(plan)
        tops.append((plan["cell"], dx, dy, False))
        placements.append((key, (-1.0, y / 1000 - 0.5, (x1 + dx) / 1000 + 1.0,
                                 (y1 + dy) / 1000 + 0.5)))
        y += y1 - y0 + 2 * frame.height

    if array:
        # every cell across each rail from the netlist's own taps (the context tap when it
        # has none), and each tap across each rail from fill, corner to corner with taps
        logic = [plans[c.name] for c in cells]
        fill = context.unlabelled_rails(plan_cell(context.context_fill(), frame))
        ctx_plans.append(fill)
        taps = [p for p in logic if p["role"] == "tap"] or [tap]
        place(context.abutment_array(ARRAY, logic, tap, tap_pitch(frame), fill, taps), "__array__")
    unmade = {}     # an arrangement that names a cell which could not be made is not drawn
    for k, (name, placed) in enumerate(sorted((arrangements or {}).items())):
        missing = sorted({p[0] for p in placed} - set(plans))
        if missing:
            unmade[name] = {"cells not made: " + ", ".join(missing): 1}
            continue
        place(context.arrangement(f"{ARRANGEMENT}{k}", placed, plans), ("arrangement", name))
    batch = context.container(BATCH, tops, 0, y)
    paths = []
    for p in [plans[c.name] for c in cells] + ctx_plans + [batch]:
        path = work / "ctx" / f"{p['cell']}.plan.json"
        path.parent.mkdir(exist_ok=True)
        write_json(path, p)
        paths.append(path)
    gds = work / "ctx" / "verify.gds"
    draw(paths, gds, frame.rules, work / "ctx")

    lvs_jobs = []
    for c in cells:
        cdl = work / "ctx" / f"{c.name}__ctx.cdl"
        if c.devices:
            # A cell laid out as folded copies of its stacks is compared with the folded
            # schematic, which check_fold proves equal to the designer's (split-gate
            # reduction, shtick.topology.fold); any other with the netlist as written.
            ref = c
            if plans[c.name].get("folded"):
                ref = fold(c, frame)
                check_fold(ref, c)
            cdl.write_text(context.lvs_cdl(ref, c.name + "__ctx", interface=c.pins))
        else:
            cdl.write_text(context.probe_cdl(c, c.name + "__ctx", probe_cells))
        lvs_jobs.append((str(gds), str(cdl), c.name + "__ctx", str(work / "lvs" / c.name)))
    with ThreadPoolExecutor(2) as ex:
        drc_f = ex.submit(drc_by_cell, str(gds), placements, str(work / "drc"), BATCH)
        lvs_f = ex.submit(run_lvs_many, lvs_jobs, max(1, jobs - 1))
        drc, lvs = drc_f.result(), lvs_f.result()
    with ThreadPoolExecutor(jobs) as ex:
        decks = list(ex.map(lambda c: run_deck(gds, c, frame, work / "deck"), cells))
    for c, d in zip(cells, decks):
        reports[c.name]["deck_errors"] = {k: len(v) for k, v in d.items() if v}
        reports[c.name]["deck_checked"] = deck_checked(work / "deck", c.name)
    for c, res in zip(cells, lvs):
        reports[c.name]["drc_errors"] = drc.get(c.name, {})
        reports[c.name]["lvs_match"] = bool(res["match"])
        reports[c.name]["lvs_summary"] = res["summary"]
        rep = reports[c.name]
        progress(c.name, "verify", f"kit DRC {'clean' if rep['drc_errors'] == {} else rep['drc_errors']}"
                 f", kit LVS {'match' if rep['lvs_match'] else 'MISMATCH'}, deck "
                 f"{'clean' if not rep['deck_errors'] else rep['deck_errors']}")
    if array:
        reports["__array__"] = drc.get("__array__", {})
    if arrangements:
        reports["__arrangements__"] = {name: unmade.get(name) or drc.get(("arrangement", name), {})
                                       for name in sorted(arrangements)}
    if drc.get("<unplaced>"):
        raise ShtickError(f"DRC markers outside every placed cell: {drc['<unplaced>']}")
