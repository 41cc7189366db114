"""The timing edges OpenSTA builds from a Liberty file for the domino gates, held against
the edges the circuit has (docs/dynamic-views.md, Liberty).

OpenSTA does not build every edge a Liberty timing group seems to state: it takes a latch
D -> Q arc's input edge from the sense of the input in the latch's `data_in`, whatever the
group's timing_sense, and builds a `clear` arc for a falling output only and a `preset` arc
for a rising one. So this check reads OpenSTA's own timing graph (`report_edges`) of a
netlist whose domino instances have every pin on a port, with every input's transition and
every output's load at one point of the table grid (TABLE_POINT), where OpenSTA's delay is
the table's entry itself. For every domino instance, from its transistors
(shtick.views.domino):

  data input   exactly one arc set, a latch D -> Q arc from the input's active edge (n-type
               rising, p-type falling) to the output's fired edge, with the delay of the
               Liberty table of that input's arc;
  clock        a latch enable -> Q arc from the evaluate edge to the fired edge with the
               delay of the clock's fired-edge table, and a preset/clear arc from the
               closing edge to the precharge level with the delay of the clock's other
               table. OpenSTA leaves that one out of timing unless
               `sta_preset_clear_arcs_enabled` is 1 (its OpenSTA 3.1 name): the check
               reads the edges once as OpenSTA starts (the precharge arc must say
               "Disabled by sta_preset_clear_arcs_enabled", as the docs state) and once
               with the variable set (its delay must be the table's).

`precharge_bound_problems` holds the bound the docs state for the untimed precharge edge:
the clock's pulse width of the precharge phase is at least the precharge arc's delay at the
reference point where both are measured (corners.CAP_POINT).

    python -m shtick.views.sta_edges LIB.lib [LIB.lib ...]

checks every domino cell of cells/library.list in each file and prints what is wrong.
"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from shtick.characterise import corners as C
from shtick.characterise.checks import read_liberty
from shtick.views.domino import Domino, classify

ROLE = {"data": "Latch D to Q", "evaluate": "Latch En to Q", "precharge": "Reg Set/Clr"}
DISABLED = "Disabled by sta_preset_clear_arcs_enabled"
MARK = {"rise": "^", "fall": "v"}
# a point inside the grid (slew 0.3 ns, load 0.05 pF): no table edge row or column
TABLE_POINT = (3, 4)
# report_edges prints 6 decimals: a table entry and OpenSTA's delay agree to that
PRINTED = 1e-6
_HEAD = re.compile(r"^(\S+) -> (\S+) (.+)$")
_ARC = re.compile(r"^\s+([\^v]) -> ([\^v]) (\S+):(\S+)$")


def _q(x):
    return str(x).strip().strip('"')


def _other(edge):
    return "fall" if edge == "rise" else "rise"


def domino_netlist(cells, top="domino_edges"):
    """(Verilog text, {instance: cell}): one instance of every domino cell in `cells`, every
    pin on a port of its own."""
    ports, body, inst = [], [], {}
    decl = {"I": "input", "O": "output", "B": "inout"}
    for k, cell in enumerate(c for c in cells if classify(c) == "domino"):
        name = f"u{k}"
        inst[name] = cell
        conns = []
        for p in cell.pins:
            if cell.directions.get(p) in decl:
                net = f"{name}_{p}"
                ports.append((decl[cell.directions[p]], net))
                conns.append(f".{p}({net})")
        body.append(f"  {cell.name} {name} ({', '.join(conns)});")
    text = "\n".join([f"module {top} ({', '.join(n for _, n in ports)});"]
                     + [f"  {d} {n};" for d, n in ports] + body + ["endmodule", ""])
    return text, inst


def instances(verilog, cells):
    """{instance: cell} of the domino instances of a flat Verilog netlist (one module)."""
    by_name = {c.name: c for c in cells if classify(c) == "domino"}
    found = re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", Path(verilog).read_text(), re.M)
    return {i: by_name[c] for c, i in found if c in by_name}


def report_edges(lib, verilog, top, insts, work):
    """Run OpenSTA: ({("default" | "enabled", instance, pin): [arc set]}, its output), an arc
    set {"role", "disabled", "arcs": [(from edge, to edge, delay)]} per OpenSTA edge from the
    pin to the instance's output."""
    slew, load = C.INDEX_SLEW_NS[TABLE_POINT[0]], C.INDEX_LOAD_PF[TABLE_POINT[1]]
    lines = [f"read_liberty {lib}", f"read_verilog {verilog}", f"link_design {top}",
             "set sta_report_default_digits 6",
             f"set_input_transition {slew} [all_inputs]", f"set_load {load} [all_outputs]"]
    for state in ("default", "enabled"):
        if state == "enabled":
            lines.append("set sta_preset_clear_arcs_enabled 1")
        for name, cell in insts.items():
            d = Domino(cell)
            for p in [d.clock] + d.inputs:
                lines += [f'puts "EDGES {state} {name} {p}"',
                          f"report_edges -from {name}/{p} -to {name}/{d.output}"]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "edges.tcl").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(work / "edges.tcl")],
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    if p.returncode:
        raise RuntimeError(f"sta failed on {lib}: {out[-2000:]}")
    got, key, cur = {}, None, None
    for line in out.splitlines():
        if line.startswith("EDGES "):
            key = tuple(line.split()[1:])
            got[key] = []
            continue
        if key is None:
            continue
        h, a = _HEAD.match(line), _ARC.match(line)
        if h:
            cur = {"role": h.group(3), "disabled": False, "arcs": []}
            got[key].append(cur)
        elif line.strip() == DISABLED and cur is not None:
            cur["disabled"] = True
        elif a and cur is not None:
            edge = {"^": "rise", "v": "fall"}
            cur["arcs"].append((edge[a.group(1)], edge[a.group(2)], float(a.group(3)),
                                float(a.group(4))))
    return got, out


def _tables(group, d, point=TABLE_POINT):
    """{(related pin, output edge): table entry at `point`} of the output's timing groups
    of one Liberty cell (a delay group has one cell_rise or cell_fall table)."""
    out = {}
    for t in group.get_group("pin", d.output).get_groups("timing"):
        for e in ("rise", "fall"):
            for tab in t.get_groups(f"cell_{e}"):
                out[(_q(t["related_pin"]), e)] = float(
                    tab.get_array("values")[point[0]][point[1]])
    return out


def expected(d, tables):
    """{pin: [(kind, from edge, to edge, delay or None)]}: the arcs the circuit has from each
    of the gate's pins to its output, with the Liberty's table entries (None: no table)."""
    fe = d.fired_edge()
    act = "rise" if d.active else "fall"
    want = {p: [("data", act, fe, tables.get((p, fe)))] for p in d.inputs}
    want[d.clock] = [("evaluate", d.eval_edge(), fe, tables.get((d.clock, fe))),
                     ("precharge", d.close_edge(), _other(fe),
                      tables.get((d.clock, _other(fe))))]
    return want


def _arc_text(frm, to):
    return f"{MARK[frm]} -> {MARK[to]}"


def edge_problems(lib, verilog, top, insts, work):
    """What OpenSTA builds from `lib` for the domino instances `insts` ({instance: cell}) of
    `verilog` that the circuit does not have, or the circuit has and OpenSTA does not
    build: a list of sentences, [] when every edge is the circuit's."""
    got, out = report_edges(lib, verilog, top, insts, work)
    problems = [f"{Path(lib).name}: OpenSTA says: {line}" for line in out.splitlines()
                if line.startswith(("Warning", "Error"))]
    libg = read_liberty(lib)
    for name, cell in insts.items():
        d = Domino(cell)
        g = libg.get_group("cell", cell.name)
        if g is None:
            problems.append(f"{cell.name}: no cell in {Path(lib).name}")
            continue
        want = expected(d, _tables(g, d))
        for pin, arcs in want.items():
            where = f"{cell.name} ({name}) {pin} -> {d.output}"
            for state in ("default", "enabled"):
                sets = got.get((state, name, pin), [])
                roles = [s["role"] for s in sets]
                for kind, frm, to, delay in arcs:
                    edge = _arc_text(frm, to)
                    if delay is None:
                        problems.append(f"{where}: no Liberty cell_{to} table for the {kind} "
                                        f"arc {edge}")
                        continue
                    match = [s for s in sets if s["role"].startswith(ROLE[kind])]
                    if len(match) != 1:
                        problems.append(f"{where} ({state}): {len(match)} OpenSTA "
                                        f"'{ROLE[kind]}' edges for the {kind} arc {edge}; "
                                        f"OpenSTA has {roles or 'none'}")
                        continue
                    s = match[0]
                    edges = [(a, b) for a, b, _, _ in s["arcs"]]
                    if edges != [(frm, to)]:
                        problems.append(f"{where} ({state}): the {kind} arc is "
                                        f"{[_arc_text(a, b) for a, b in edges]} in OpenSTA, "
                                        f"the circuit's is {edge}")
                        continue
                    off = kind == "precharge" and state == "default"
                    if s["disabled"] != off:
                        problems.append(f"{where} ({state}): the {kind} arc {edge} is "
                                        f"{'disabled' if s['disabled'] else 'timed'}; the "
                                        f"docs state it is "
                                        f"{'disabled' if off else 'timed'}")
                        continue
                    if not off and any(abs(v - delay) > PRINTED for v in s["arcs"][0][2:]):
                        problems.append(f"{where} ({state}): the {kind} arc {edge} delay "
                                        f"{s['arcs'][0][2]:.6f} ns in OpenSTA, the table's "
                                        f"{delay:.6f} ns")
                extra = [r for r in roles
                         if not any(r.startswith(ROLE[k]) for k, *_ in arcs)]
                if extra:
                    problems.append(f"{where} ({state}): OpenSTA edges the circuit does "
                                    f"not have: {extra}")
    return problems


def library_edge_problems(lib, cells, work):
    """edge_problems over one instance of every domino cell of `cells`."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    text, insts = domino_netlist(cells)
    (work / "domino_edges.v").write_text(text)
    return edge_problems(lib, work / "domino_edges.v", "domino_edges", insts, work)


def precharge_bound_problems(lib, cells):
    """Every domino cell of `cells` in `lib` (a path or a parsed library): its clock's
    pulse width of the precharge phase (min_pulse_width_low for a clock that precharges
    low, _high otherwise) is at least the precharge arc's delay at the reference point
    (corners.CAP_POINT), where both are measured from the same clock edge. A list of
    sentences, [] when every cell holds."""
    libg = read_liberty(lib) if isinstance(lib, (str, Path)) else lib
    i, j = C.CAP_POINT
    problems = []
    for cell in (c for c in cells if classify(c) == "domino"):
        d = Domino(cell)
        g = libg.get_group("cell", cell.name)
        if g is None:
            problems.append(f"{cell.name}: not in the Liberty")
            continue
        attr = "min_pulse_width_low" if d.clk_pre == 0 else "min_pulse_width_high"
        width = g.get_group("pin", d.clock)[attr]
        delay = _tables(g, d, (i, j)).get((d.clock, _other(d.fired_edge())))
        if width is None or delay is None:
            problems.append(f"{cell.name}: no {attr} on {d.clock} or no precharge table")
            continue
        if float(width) < delay:
            problems.append(f"{cell.name}: {d.clock} {attr} {float(width):g} ns is shorter "
                            f"than its precharge arc's delay {delay:g} ns at the reference "
                            f"point ({C.INDEX_SLEW_NS[i]:g} ns, {C.INDEX_LOAD_PF[j]:g} pF)")
    return problems


def main(argv=None):
    from shtick.netlist.cdl import parse_cdl
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python -m shtick.views.sta_edges LIB.lib [LIB.lib ...]", file=sys.stderr)
        return 2
    cells = parse_cdl(Path(__file__).resolve().parents[2] / "cells" / "library.list")
    bad = 0
    for lib in args:
        with tempfile.TemporaryDirectory(prefix="sta_edges_") as work:
            problems = (library_edge_problems(lib, cells, work)
                        + precharge_bound_problems(lib, cells))
        for p in problems:
            print(p)
        print(f"{lib}: {len(problems)} problem(s)")
        bad += len(problems)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
