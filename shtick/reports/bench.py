"""reports/bench.md: where the work of a few representative cells goes, as ratios measured
in one run (never a limit in seconds: nothing here is asserted on time).

Usage: python -m shtick.reports.bench OUT_DIR REPORT.md   (`make bench`)

One run, on $JOBS cores, of the cells CELLS (a static inverter and buffer, a domino gate,
the TSPC flip-flop), copied from the library's CDL into OUT_DIR/cells.cdl:

  build      `shtick build` of the four cells (plan, draw, kit DRC, LVS, our deck), as the
             library is built: build.json's build_time_s per cell (plan + draw, wall, in
             the $JOBS-wide pools) and its CP-SAT work; then plan + draw of each cell once
             more, one at a time, for its CPU seconds (the plan's own process time and the
             draw's klayout child);
  verify     the kit DRC of the build's batch GDS (every cell in its context and the
             abutment array, one run) and the kit LVS of each cell, again one at a time,
             for their CPU seconds (child processes);
  characterise  each cell at tt as the library characterises it (in this process, so
             every child is counted: Magic extraction and ngspice), against ONE ngspice
             process running the decks it ran, merged into one deck on the same extracted
             netlist (one per distinct netlist: the flip-flop's leakage bench simulates the
             schematic with internal nets brought out). Both must echo the same results.

CPU seconds are os.times() (user + system) of this process and of its waited-for children;
they do not depend on what else the machine runs as wall seconds do. The ratios are what
the report is for; the seconds beside them are this run's.
"""
import os
import statistics
import subprocess
import sys
import time
from pathlib import Path

from shtick import cores
from shtick.bench import bounds, counts
from shtick.build import BATCH, build, read_cells, write_json
from shtick.characterise import corners as C
from shtick.characterise.characterise import characterise_cell
from shtick.characterise.netlist import netlist_file
from shtick.draw.gds import draw
from shtick.netlist.cdl import parse_cdl
from shtick.plan import route
from shtick.plan.plan import plan_cell
from shtick.tech.frame import load_frame
from shtick.verify.kit_drc import run_drc
from shtick.verify.kit_lvs import run_lvs

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "cells" / "library.list"
CELLS = ("inv_x1", "buf_x2", "n_and2", "tspc_dff")
CORNER = "tt"


class Meter:
    """Wall, own CPU and children's CPU seconds of a block."""

    def __enter__(self):
        self._t, self._w = os.times(), time.monotonic()
        return self

    def __exit__(self, *exc):
        t = os.times()
        self.wall = time.monotonic() - self._w
        self.own = (t.user - self._t.user) + (t.system - self._t.system)
        self.children = (t.children_user - self._t.children_user) + \
            (t.children_system - self._t.children_system)
        self.cpu = self.own + self.children
        return False


def subset_cdl(path):
    cells = {c.name: c for c in parse_cdl(LIBRARY)}
    Path(path).write_text("".join(cells[n].text for n in CELLS))
    return path


def measure_build(cdl, out):
    with Meter() as m:
        reports, summary = build(cdl, out / "lib", jobs=cores.jobs(), verify=True)
    if not summary["clean"] or summary.get("array_drc_errors"):
        raise SystemExit(f"bench: the build of {CELLS} is not clean: {summary}")
    return reports, summary, m


def measure_plan_draw(cdl, out):
    """{cell: (plan CPU s, draw CPU s)}, one cell at a time in this process."""
    frame = load_frame()
    res = {}
    work = out / "serial"
    work.mkdir(parents=True, exist_ok=True)
    for c in read_cells(cdl, frame):
        with Meter() as mp:
            plan = plan_cell(c, frame)
        path = work / f"{c.name}.plan.json"
        write_json(path, plan)
        with Meter() as md:
            draw([path], work / f"{c.name}.gds", frame.rules, work)
        res[c.name] = (mp.cpu, md.cpu)
    return res


def measure_verify(out):
    """(DRC Meter, errors), {cell: (LVS Meter, match)}: the build's batch GDS again."""
    ctx = out / "lib" / "work" / "ctx"
    gds = ctx / "verify.gds"
    with Meter() as md:
        drc = run_drc(str(gds), BATCH, str(out / "drc"))
    lvs = {}
    for name in CELLS:
        with Meter() as ml:
            r = run_lvs(str(gds), str(ctx / f"{name}__ctx.cdl"), f"{name}__ctx",
                        str(out / "lvs" / name))
        lvs[name] = (ml, r["match"])
    return (md, drc["errors"]), lvs


def one_deck(runs, work):
    """Run the decks of `runs` (counts records with decks) merged into one deck per
    distinct (header, included files): -> (processes, Meter of them all, same results)."""
    groups = {}
    for r in runs:
        head, body = counts.split_deck(r["deck"])
        key = (tuple(head), tuple(sorted(r["files"].items())))
        groups.setdefault(key, []).append((r, body))
    cpu, same = 0.0, True
    own = wall = 0.0
    for n, ((head, files), items) in enumerate(groups.items()):
        d, env = C.ngspice_dir(Path(work) / f"deck{n}")
        for name, text in files:
            (d / name).write_text(text)
        lines = list(head) + [".control", "set noaskquit"]
        for _r, body in items:
            lines += body
        (d / "bench.sp").write_text("\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
        (d / "results.txt").unlink(missing_ok=True)
        with Meter() as m:
            p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, env=env,
                               capture_output=True, text=True)
        res = d / "results.txt"
        if p.returncode or not res.exists():
            raise SystemExit(f"bench: the merged deck {d / 'bench.sp'} failed:\n"
                             f"{p.stdout[-2000:]}{p.stderr[-1000:]}")
        want = sorted(l for r, _ in items for l in r["results_text"].splitlines() if l.strip())
        got = sorted(l for l in res.read_text().splitlines() if l.strip())
        same = same and want == got
        cpu += m.children
        own += m.own
        wall += m.wall
    return len(groups), cpu, same


def measure_characterisation(cdl, out):
    cells = {c.name: c for c in parse_cdl(cdl)}
    corner = C.CORNERS[CORNER]
    build_dir = out / "lib"
    rows = {}
    for name in CELLS:
        cell = cells[name]
        with counts.recording(decks=True) as runs, Meter() as m:
            characterise_cell(cell, corner, build_dir)
        per = counts.per_cell(runs)[(name, CORNER)]
        n, base_cpu, same = one_deck(runs, out / "one_deck" / name)
        with Meter() as mx:         # one Magic extraction of the cell (each bench run does one)
            netlist_file(build_dir, cell, out / "extract" / name / "cell.sp")
        rows[name] = {"meter": m, "counted": per, "bound": bounds.ngspice_bound(cell),
                      "problems": bounds.check(cell, per), "base_processes": n,
                      "base_cpu": base_cpu, "same": same, "extract_cpu": mx.cpu}
    return rows


def _r(x, d=2):
    return f"{x:.{d}f}"


def plan_effort_lines(path):
    """The summary lines of reports/plan_effort.md (written first by `make bench`): the
    largest plan effort of any library or corpus cell, the slowest refusal, and the width
    against the exhaustive search."""
    path = Path(path)
    if not path.exists():
        return ["reports/plan_effort.md is not written yet (`make bench` writes it first)."]
    return [l for l in path.read_text().splitlines() if l.startswith("- ")]


def render(jobs, build_res, serial, verify, char, effort=()):
    reports, summary, bm = build_res
    (drc_m, drc_errors), lvs = verify
    wall = {n: reports[n]["build_time_s"] for n in CELLS}
    fastest_w, median_w = min(wall.values()), statistics.median(wall.values())
    pd = {n: sum(serial[n]) for n in CELLS}
    fastest_c, median_c = min(pd.values()), statistics.median(pd.values())
    drc_per_cell = drc_m.cpu / len(CELLS)
    L = ["# Where the work goes: a few representative cells", "",
         "Generated by `make bench` (shtick/reports/bench.py) in one run; do not edit. "
         "Ratios are the point; the seconds beside them are this run's, on a shared host. "
         "No test asserts on any time: the bounds that matter are counts "
         "(tests/test_counts.py, shtick/bench/bounds.py).", "",
         f"Host: JOBS={jobs} (every parallel width), {os.cpu_count()} cores on the machine. "
         f"Cells: {', '.join(CELLS)}. Characterisation corner: {CORNER}. "
         "CPU = user + system seconds of this process and its waited-for children "
         "(os.times()).", "",
         "## (a) Characterisation against one ngspice process of the same points", "",
         "shtick's characterisation of the cell at tt (Magic extraction of the cell for each "
         "bench process, deck writing, ngspice, parsing) against one ngspice process running "
         "the same decks merged into one deck on the same extracted netlist (one process per "
         "distinct netlist; the flip-flop's leakage bench simulates the schematic with its "
         "internal nets brought out). `same results`: the merged run echoed exactly the lines "
         "shtick's runs did.", "",
         "| cell | ngspice processes | transients | bisections (max trials) | shtick CPU s | "
         "one-deck CPU s (processes) | ratio | one extraction CPU s | same results |",
         "|---|---:|---:|---:|---:|---:|---:|---:|:---:|"]
    for n in CELLS:
        c = char[n]
        k = c["counted"]
        L.append(f"| {n} | {k['processes']} | {k['transients']} | {k['bisections']} "
                 f"({k['max_trials']}) | {_r(c['meter'].cpu)} | {_r(c['base_cpu'])} "
                 f"({c['base_processes']}) | **{_r(c['meter'].cpu / c['base_cpu'])}** | "
                 f"{_r(c['extract_cpu'])} | {'yes' if c['same'] else 'NO'} |")
    ratios = [char[n]["meter"].cpu / char[n]["base_cpu"] for n in CELLS]
    L += ["", "Both sides do the same ngspice work, so the ratio is shtick's overhead: one "
          "Magic extraction per bench process (the column beside it), one model load per "
          "ngspice process, deck writing and parsing. On a shared host the CPU seconds of "
          "the same deck vary from run to run"
          + (", so a ratio below 1 here is that noise, not a saving" if min(ratios) < 1
             else "") + "; the counts are exact.", ""]
    L += ["## (b) Build per cell: plan + draw", "",
          f"build.json's build_time_s (plan + draw wall seconds of each cell in the "
          f"{jobs}-wide pools of one `shtick build`), and the same two stages run again one "
          "cell at a time for their CPU seconds (plan: this process; draw: its klayout "
          "child). CP-SAT work is the router's deterministic time (a count of work, the "
          f"same on every machine) against its limit of {route.DET_LIMIT} per solve.", "",
          "| cell | build_time_s | / fastest | / median | plan CPU s | draw CPU s | "
          "plan + draw CPU s | / fastest | / median | CP-SAT solves | CP-SAT det. time "
          "(largest solve) | solves at the limit |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for n in CELLS:
        r = reports[n]
        p, d = serial[n]
        L.append(f"| {n} | {_r(wall[n])} | **{_r(wall[n] / fastest_w)}** | "
                 f"{_r(wall[n] / median_w)} | {_r(p)} | {_r(d)} | {_r(pd[n])} | "
                 f"**{_r(pd[n] / fastest_c)}** | {_r(pd[n] / median_c)} | "
                 f"{r['cpsat_solves']} | {r['cpsat_det_time']:.4g} "
                 f"({r['cpsat_max_det_time']:.4g}) | {r['cpsat_at_limit']} |")
    L += ["", f"The whole `shtick build` of the {len(CELLS)} cells (plan, draw, kit DRC and "
          f"LVS, our deck, the abutment array): {_r(bm.wall, 1)} s wall, {_r(bm.cpu, 1)} s "
          f"CPU ({_r(bm.cpu / bm.wall)} cores busy on average).", "",
          "## (c) Kit DRC and LVS per cell, against plan + draw", "",
          f"The kit DRC of the build's batch GDS (each cell between taps, the probes and "
          f"the abutment array; one run, --mp={jobs}) took {_r(drc_m.cpu, 1)} s CPU "
          f"({_r(drc_m.wall, 1)} s wall), {sum(drc_errors.values())} violations: "
          f"{_r(drc_per_cell)} s CPU per cell. The kit LVS runs once per cell (the cell "
          "between taps). Ratios are against the cell's plan + draw CPU seconds of (b).", "",
          "| cell | DRC CPU s per cell | / plan + draw | LVS CPU s | / plan + draw | "
          "LVS match |", "|---|---:|---:|---:|---:|:---:|"]
    for n in CELLS:
        m, ok = lvs[n]
        L.append(f"| {n} | {_r(drc_per_cell)} | **{_r(drc_per_cell / pd[n])}** | "
                 f"{_r(m.cpu)} | **{_r(m.cpu / pd[n])}** | {'yes' if ok else 'NO'} |")
    L += ["", "## Count bounds", "",
          "What ngspice ran for each cell (counted from its decks and results, "
          "shtick/bench/counts.py) against the bound its bench's own constants set "
          "(shtick/bench/bounds.py; a static cell must meet it exactly). A bisection's "
          "trials are the passes + fails ngspice reports; its cap is ceil(log2("
          "BISECT_MAX_DIV)).", "",
          "| cell | kind | processes (bound) | transients (bound) | bisections (bound) | "
          "max trials (cap) | one-sided bisections | within bounds |",
          "|---|---|---:|---:|---:|---:|---|:---:|"]
    for n in CELLS:
        c = char[n]
        k, b = c["counted"], c["bound"]
        one = ", ".join(f"{t} ({g} pass, {f} fail)" for t, g, f in k["not_converged"]) or "none"
        L.append(f"| {n} | {b['kind']} | {k['processes']} ({b['processes']}) | "
                 f"{k['transients']} ({b['transients']}) | {k['bisections']} "
                 f"({b['bisections']}) | {k['max_trials']} ({b['trials']}) | {one} | "
                 f"{'yes' if not c['problems'] else 'NO: ' + '; '.join(c['problems'])} |")
    L += ["", "One-sided bisections the benches accept: a flip-flop's pulse width whose every "
          "trial passed reports its smallest trial (a narrower pulse's ramps would overlap); a "
          "domino constraint whose tight bracket missed is run again from a wide one. Any "
          "other is a bound broken.", ""]
    if effort:
        L += ["## (d) Plan effort of every library and corpus cell", "",
              "From reports/plan_effort.md (the same `make bench`; each cell planned once in a "
              "process of its own, CPU seconds of one core):", "", *effort]
    return "\n".join(L)


def main(argv=None):
    out_dir, report = (argv or sys.argv[1:])[:2]
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    cdl = subset_cdl(out / "cells.cdl")
    jobs = cores.jobs()
    build_res = measure_build(cdl, out)
    serial = measure_plan_draw(cdl, out)
    verify = measure_verify(out)
    char = measure_characterisation(cdl, out)
    effort = plan_effort_lines(Path(report).with_name("plan_effort.md"))
    Path(report).write_text(render(jobs, build_res, serial, verify, char, effort))
    bad = {n: c["problems"] for n, c in char.items() if c["problems"] or not c["same"]}
    bad.update({n: "LVS mismatch" for n, (_m, ok) in verify[1].items() if not ok})
    if verify[0][1]:
        bad["DRC"] = verify[0][1]
    if bad:
        print(f"bench: {bad}", file=sys.stderr)
        return 1
    print(f"bench: wrote {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
