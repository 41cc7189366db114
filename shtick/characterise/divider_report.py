"""reports/dividers.md: the divider sweeps, regenerated (never typed).

    python -m shtick.characterise.divider_report BUILD_DIR OUT.md [--jobs N]

BUILD_DIR holds cells/divider.cdl built by shtick (the netlists are Magic-extracted with
parasitic C from it). Per corner: the divide-by-2's and the 2/3 cell's (P = 0 and 1,
MODIN high) highest and lowest working input frequency, and a chain of three 2/3 cells
programmed for every modulus 8..15 at CHAIN_HZ.
"""
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from shtick import cores
from shtick.characterise import divider as D
from shtick.characterise.corners import CORNERS
from shtick.netlist.cdl import parse_cdl

F_LO, F_HI = 3e8, 8e9       # bisection bracket for the highest frequency (Hz)
F_START_LOW = 1e8          # the leakage search starts here and steps down by decades
F_LOWEST = 100.0            # lowest frequency tried for the leakage limit (Hz)
CHAIN_HZ = 5e8              # the chain's fixed input frequency
MODULI = range(8, 16)


def _job(args):
    kind, corner, build_dir, source, work = args
    co = CORNERS[corner]
    work = Path(work)
    t = time.monotonic()
    D.SHUNTED.clear()
    if kind == "chain":
        net = D.netlist_for("tspc_div23", source, build_dir, work / "net")
        res = {m: D.chain_ratio(co, CHAIN_HZ, net, work / f"m{m}", m) for m in MODULI}
        out = {"moduli": {str(m): {"ok": ok, "ratio": r} for m, (ok, r) in res.items()}}
    else:
        cell = "tspc_div2" if kind == "div2" else "tspc_div23"
        net = D.netlist_for(cell, source, build_dir, work / "net")
        if kind == "div2":
            check = lambda f: D.div2_check(co, f, net, work / "sim")  # noqa: E731
            bench, periods = D.div2_bench, D.DIV2_PERIODS
        else:
            p = int(kind[-1])
            check = lambda f: D.div23_check(co, f, net, work / "sim", p)  # noqa: E731
            bench = lambda c, pins: D.div23_bench(c, pins, p)  # noqa: E731
            periods = D.DIV23_PERIODS
        fmax = D.f_max(check, F_LO, F_HI)
        fmin, why, f_fail = D.f_min(check, F_START_LOW, F_LOWEST)
        lost = []
        if why == "leakage":
            # leakage only when a dynamic node held for a half period actually lost its
            # level at the failing frequency; else the failure has another cause, said so
            nodes = D.map_dynamic_nets(CDL_CELLS[cell], net[0])
            lost = D.lost_levels(co, f_fail, net, work / "lost", bench, nodes, periods)
            if not lost:
                why = "no lost level"
        out = {"f_max_hz": fmax, "fails_above": fmax is not None and not check(fmax * 1.25),
               "f_min_hz": fmin, "f_min_limit": why, "f_fail_hz": f_fail,
               "lost_nodes": sorted({x[0] for x in lost}), "lost_levels": lost[:4]}
    out.update(kind=kind, corner=corner, seconds=round(time.monotonic() - t, 1),
               shunted_runs=len(D.SHUNTED))
    return out


ROOT = Path(__file__).resolve().parents[2]
CELL_CDL = {"tspc_div2": ROOT / "cells" / "divider.cdl", "tspc_div23": ROOT / "cells" / "divider.cdl"}
CDL_CELLS = {c.name: c for c in parse_cdl(ROOT / "cells" / "divider.cdl")}
KINDS = {"chain": "tspc_div23", "div23_p1": "tspc_div23", "div23_p0": "tspc_div23",
         "div2": "tspc_div2"}


def sources(build_dir, work):
    """Per cell: its Magic-extracted netlist when `build_dir` holds the built cell (each
    extracted once, before the pool), else its schematic (the CDL), said so in the report."""
    built = {}
    bj = Path(build_dir) / "build.json" if build_dir else None
    if bj and bj.exists():
        built = json.loads(bj.read_text())["cells"]
    out = {}
    for cell, cdl in CELL_CDL.items():
        if cell in built:
            path, _ = D.netlist_for(cell, "pex", build_dir, Path(work) / "pex")
            out[cell] = ("spice:" + str(path), "extracted")
        else:
            out[cell] = (str(cdl), "schematic")
    return out


def run(build_dir, work, jobs=2):
    """All sweeps, `jobs` ngspice runs at a time (the longest first)."""
    src = sources(build_dir, work)
    jobs_list = [(k, c, str(build_dir), src[cell][0], str(Path(work) / f"{k}_{c}"))
                 for k, cell in KINDS.items() for c in ("tt", "ss")]
    with ProcessPoolExecutor(jobs) as ex:
        res = list(ex.map(_job, jobs_list))
    for r in res:
        r["netlist"] = src[KINDS[r["kind"]]][1]
    return res


def _mhz(f):
    return "-" if f is None else f"{f / 1e6:.0f} MHz" if f < 1e9 else f"{f / 1e9:.2f} GHz"


def _hz(f):
    return f"{f:.0f} Hz" if f < 1e3 else f"{f / 1e3:.1f} kHz" if f < 1e6 else _mhz(f)


def _low(r):
    s, why = _hz(r["f_min_hz"]), r["f_min_limit"]
    if why == "leakage":
        nodes = r["lost_nodes"]
        lost = ", ".join(nodes) + (" lost their level" if len(nodes) > 1 else " lost its level")
        return (f"{s} (fails below: leakage; {lost} within a half period at "
                f"{_hz(r['f_fail_hz'])})")
    if why == "no lost level":
        return (f"{s} (fails below, but no held node lost its level at "
                f"{_hz(r['f_fail_hz'])}: not leakage)")
    return {"lowest tried": f"<= {s} (lowest tried, still divides)",
            "ngspice": f"<= {s} (ngspice cannot finish a run below it)"}[why]


def markdown(results):
    by = {(r["kind"], r["corner"]): r for r in results}
    lines = ["# TSPC dividers: working frequency range", "",
             "Regenerated by `make dividers-report` (`shtick/characterise/divider_report.py`): "
             "Magic-extracted netlists with parasitic C where the cell has a layout (else the "
             "schematic, marked so), ngspice (cornerMOShv) at tt 3.3 V 25 C "
             "and ss 3.0 V 125 C, square CLK with edges of min(50 ps, period/10), 5 fF on each "
             "output. A cell divides when, after 6 input periods, its output's rising edges "
             f"come every N input periods (+-{int(D.TOL * 100)} %). Highest frequency: "
             f"bisection on log f between {_mhz(F_LO)} and {_mhz(F_HI)}; lowest: decades down "
             f"from {_mhz(F_START_LOW)} to {F_LOWEST:g} Hz, then bisection where a cell fails; "
             "the failure is called leakage only when, at the failing frequency, a dynamic node "
             "(`*.DYNAMIC` in cells/divider.cdl) that sat within "
             f"{int(D.RAIL_FRAC * 100)} % of VDD of a rail moved by more than "
             f"{int(D.LOST_FRAC * 100)} % of VDD within a half period of steady CLK. "
             "Time resolution: CLK is a PWL with breakpoints "
             f"{D.EDGE_STEP_FIRST * 1e12:g} ps, x{D.EDGE_STEP_GROWTH:g}, ... after each edge "
             f"(ngspice steps finely after every edge at any frequency), step at most "
             f"period/{D.STEPS_PER_PERIOD}.", "",
             "| cell | netlist | divides by | corner | highest input f | output f there | lowest input f |",
             "|---|---|---|---|---|---|---|"]
    for kind, name, n in (("div2", "tspc_div2", 2), ("div23_p0", "tspc_div23, P=0", 2),
                          ("div23_p1", "tspc_div23, P=1", 3)):
        for c in ("tt", "ss"):
            r = by[(kind, c)]
            out = None if r["f_max_hz"] is None else r["f_max_hz"] / n
            lines.append(f"| {name} | {r['netlist']} | {n} | {c} | {_mhz(r['f_max_hz'])} | "
                         f"{_mhz(out)} | {_low(r)} |")
    lines += ["", f"Chain of three tspc_div23 ({by[('chain', 'tt')]['netlist']} netlist; "
              f"MODOUT -> MODIN, CLKOUT -> CLK, last MODIN high) "
              f"at {_mhz(CHAIN_HZ)}: ratio measured at the first cell's MODOUT.", "",
              "| modulus | tt | ss |", "|---|---|---|"]
    for m in MODULI:
        row = []
        for c in ("tt", "ss"):
            x = by[("chain", c)]["moduli"][str(m)]
            row.append(f"{x['ratio']} ({'ok' if x['ok'] else 'WRONG'})")
        lines.append(f"| {m} | {row[0]} | {row[1]} |")
    tt2 = by[("div2", "tt")]["f_max_hz"] or 0
    lines += ["", f"Our target (the specification's Proof item \"The dividers divide correctly "
              f"over a swept input clock\" names no frequency): divide-by-2 at 2 GHz input or "
              f"more at tt: {'met' if tt2 >= 2e9 else 'NOT met'} ({_mhz(tt2)})."]
    secs = sum(r["seconds"] for r in results)
    shunted = sum(r["shunted_runs"] for r in results)
    lines += ["", f"Runs that ngspice finished only with 1e15 ohm node shunts "
              f"(shtick/characterise/divider.py says why): {shunted}.",
              "", f"Simulation time: {secs:.0f} s of ngspice in all."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    jobs = cores.jobs()
    if "--jobs" in argv:
        i = argv.index("--jobs")
        jobs = int(argv[i + 1])
        del argv[i:i + 2]
    build_dir, out = Path(argv[0]), Path(argv[1])
    results = run(build_dir, build_dir / "work" / "dividers", jobs=jobs)
    (build_dir / "dividers.json").write_text(json.dumps(results, indent=1) + "\n")
    out.write_text(markdown(results))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
