"""One-page datasheets: docs/datasheet/CELL.md with a layout picture CELL.png.

Everything on a page is read, not typed: size from the plan, pins from the CDL, function and
truth table from the transistors (shtick.views.logic), the picture from the GDS with the
kit's layer colours, delays from the library's Liberty files when they exist.

    python -m shtick.views.datasheet BUILD_DIR cells/row.cdl docs/datasheet/
"""
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from shtick.tech.rules import kit_dir
from shtick.views.domino import Domino, Switch, classify
from shtick.views.logic import Logic, arcs

ROOT = Path(__file__).resolve().parents[2]
CORNERS = [("tt 3.30 V 25 C", "shtick_hv_tt_3p30V_25C.lib"),
           ("ss 3.00 V 125 C", "shtick_hv_ss_3p00V_125C.lib"),
           ("ff 3.60 V -40 C", "shtick_hv_ff_3p60V_m40C.lib")]
_ING = {"rise": "rising", "fall": "falling"}
DIRECTION = {"I": "input", "O": "output", "B": "inout", "P": "power", "G": "ground"}
PICTURE_H = 600     # px; the width follows the cell's aspect ratio

# KLayout (RBA) script: one headless run draws every picture; monochrome off so that the
# kit's .lyp colours and stipples show.
SNAP_RB = """
gds = $gds.split(","); png = $png.split(","); w = $w.split(",")
gds.each_index do |i|
  lv = RBA::LayoutView::new
  lv.set_config("background-color", "#ffffff")
  lv.set_config("grid-visible", "false")
  lv.load_layout(gds[i], true)
  lv.load_layer_props($lyp)
  lv.max_hier
  lv.zoom_fit
  lv.save_image_with_options(png[i], w[i].to_i, $h.to_i, 0, 0, 0, RBA::DBox::new, false)
end
"""


def draw_pictures(jobs):
    """jobs: [(gds, png, width_px)]; one klayout -zz run for all of them."""
    lyp = kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    with tempfile.TemporaryDirectory() as tmp:
        rb = Path(tmp) / "snap.rb"
        rb.write_text(SNAP_RB)
        cmd = ["klayout", "-zz", "-r", str(rb),
               "-rd", "gds=" + ",".join(str(j[0]) for j in jobs),
               "-rd", "png=" + ",".join(str(j[1]) for j in jobs),
               "-rd", "w=" + ",".join(str(j[2]) for j in jobs),
               "-rd", f"h={PICTURE_H}", "-rd", f"lyp={lyp}"]
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"klayout picture run failed: {p.stderr.strip()[-400:]}")


def _unquote(v):
    return str(v).strip().strip('"')


def read_delays(lib_path):
    """{(cell, input, output): (rise, fall)} at the middle index of the delay tables, and
    the library's time unit. The middle entry is a typical slew and load, one number per
    edge that fits a one-page sheet."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(lib_path).read_text())
    unit = _unquote(lib["time_unit"]) if "time_unit" in [a.name for a in lib.attributes] else ""
    out = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                vals = []
                for kind in ("cell_rise", "cell_fall"):
                    g = t.get_groups(kind)
                    if g:
                        a = g[0].get_array("values")
                        vals.append(float(a[a.shape[0] // 2][a.shape[1] // 2]))
                    else:
                        vals.append(None)
                out[(_unquote(cell.args[0]), _unquote(t["related_pin"]),
                     _unquote(pin.args[0]))] = tuple(vals)
    return out, unit


def delays_section(cell, lib_dir):
    found = _found(lib_dir)
    cell_arcs = arcs(cell) if cell.devices and Logic(cell).is_static() else []
    if not cell_arcs:
        return ["No timing arcs."]
    if not found:
        return ["not characterised yet"]
    tables = [read_delays(p) for _, p in found]
    head = "| arc | sense |" + "".join(f" {lb} rise ({u}) | {lb} fall ({u}) |"
                                       for (lb, _), (_, u) in zip(found, tables))
    rows = [head, "|" + "---|" * (2 + 2 * len(found))]
    for i, o, sense in cell_arcs:
        row = f"| {i} -> {o} | {sense} |"
        for delays, unit in tables:
            d = delays.get((cell.name, i, o), (None, None))
            row += "".join(f" {v:.4g} |" if v is not None else " - |" for v in d)
        rows.append(row)
    rows += ["", "Delay at the middle index of each table (mid input slew, mid load)."]
    return rows


def _mid(table):
    a = table.get_array("values")
    return float(a[a.shape[0] // 2][a.shape[1] // 2])


def _found(lib_dir):
    """[(corner label, Liberty path)] of the committed Liberty files that exist."""
    return [(label, lib_dir / f) for label, f in CORNERS if (lib_dir / f).exists()]


def _cell_groups(cell, found):
    """The cell's group in each Liberty of `found`; None when one lacks it (or none
    exists): the sheet then says "not characterised yet"."""
    from liberty.parser import parse_liberty
    libs = [parse_liberty(p.read_text()).get_group("cell", cell.name) for _, p in found]
    return None if not found or any(g is None for g in libs) else libs


def _table_head(found):
    return ["| arc | timing_type | edge |" + "".join(f" {lb} (ns) |" for lb, _ in found),
            "|" + "---|" * (3 + len(found))]


def _pulse_widths(g, clock):
    """Rows (clock, min_pulse_width_<level>, -, ns) of the cell group `g`."""
    clk = g.get_group("pin", clock)
    return [(clock, f"min_pulse_width_{lvl}", "-", float(clk[f"min_pulse_width_{lvl}"]))
            for lvl in ("high", "low")]


def _clocked_rows(libs, clock, outputs, inputs, constraint):
    """A clocked cell's table: clock -> every output (middle of its tables), every data
    input's checks (`constraint(table)` of each), the pulse widths; a column per corner."""
    per = []
    for g in libs:
        vals = []
        for o in outputs:
            for t in g.get_group("pin", o).get_groups("timing"):
                for e in ("rise", "fall"):
                    vals.append((f"{clock} -> {o}", _unquote(t["timing_type"]), e,
                                 _mid(t.get_group(f"cell_{e}"))))
        for p in inputs:
            for t in g.get_group("pin", p).get_groups("timing"):
                for e in ("rise", "fall"):
                    vals.append((f"{p} (to {clock})", _unquote(t["timing_type"]), e,
                                 constraint(t.get_group(f"{e}_constraint"))))
        per.append(vals + _pulse_widths(g, clock))
    return [f"| {rel} | {tt} | {e} |" + "".join(f" {v[n][3]:.4g} |" for v in per)
            for n, (rel, tt, e, _) in enumerate(per[0])]


def _mid_slew(libs, output):
    """The clock slew at the middle index of `output`'s first delay table (its own index,
    cut at a measured limit)."""
    t = libs[0].get_group("pin", output).get_groups("timing")[0].get_group("cell_rise")
    slews = [float(x) for x in t.get_array("index_1")[0]]
    return slews[t.get_array("values").shape[0] // 2]


def _claimed_limits(libs, found, clock):
    """"x ns (corner), ...": the clock pin's max_transition in each Liberty."""
    limits = [float(g.get_group("pin", clock)["max_transition"]) for g in libs]
    return ", ".join(f"{v:g} ns ({lb})" for v, (lb, _) in zip(limits, found))


def _slew_table(corners, name, ok, bad):
    """The slews at which the cell worked (`ok`) or not (`bad`) per corner, from the
    datasheet JSON's toggles_at."""
    rows = [(lib, r[name]["toggles_at"]) for lib, r in sorted(corners.items())
            if name in r and "toggles_at" in r[name]]
    if not rows:
        return []
    slews = list(rows[0][1])
    return (["| corner |" + "".join(f" {s} ns |" for s in slews),
             "|" + "---|" * (1 + len(slews))]
            + [f"| {lib} |" + "".join(f" {ok if v[s] else bad} |" for s in slews)
               for lib, v in rows] + [""])


def dynamic_delays_section(cell, lib_dir):
    """Domino gates: every clock and data arc (the edge it has) at the middle of its table,
    the setup/hold checks at the middle of theirs, and the clock's minimum pulse widths."""
    found = _found(lib_dir)
    libs = _cell_groups(cell, found)
    if libs is None:
        return ["not characterised yet"]
    d = Domino(cell)
    rows = _table_head(found)
    per = []
    for g in libs:
        vals = []
        for t in g.get_group("pin", d.output).get_groups("timing"):
            e = "rise" if t.get_groups("cell_rise") else "fall"
            vals.append((_unquote(t["related_pin"]), _unquote(t["timing_type"]), e,
                         _mid(t.get_group(f"cell_{e}"))))
        for p in d.inputs:
            for t in g.get_group("pin", p).get_groups("timing"):
                e = "rise" if t.get_groups("rise_constraint") else "fall"
                vals.append((f"{p} (to {_unquote(t['related_pin'])})",
                             _unquote(t["timing_type"]), e,
                             _mid(t.get_group(f"{e}_constraint"))))
        per.append(vals + _pulse_widths(g, d.clock))
    for n, (rel, tt, e, _) in enumerate(per[0]):
        head = f"{rel} -> {d.output}" if not rel.endswith(")") and "pulse" not in tt else rel
        rows.append(f"| {head} | {tt} | {e} |" + "".join(f" {v[n][3]:.4g} |" for v in per))
    from shtick.characterise.dynamic import CONSTRAINT_CLOCK_I, CONSTRAINT_DATA_I
    from shtick.characterise.corners import INDEX_SLEW_NS
    ds = INDEX_SLEW_NS[CONSTRAINT_DATA_I[len(CONSTRAINT_DATA_I) // 2]]
    cs = INDEX_SLEW_NS[CONSTRAINT_CLOCK_I[len(CONSTRAINT_CLOCK_I) // 2]]
    rows += ["", "Delays at the middle index of each table (mid slew, mid load); setup and "
             f"hold at the middle index of theirs ({ds:g} ns data and {cs:g} ns clock slew). "
             "rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset "
             "(p-type) the precharge edge (docs/dynamic-views.md)."]
    return rows


def dynamic_function(cell):
    d = Domino(cell)
    kind = "n-type" if d.ntype else "p-type"
    out = [f"{kind} domino gate. Precharge while {d.clock} = {d.clk_pre}: {d.node} = "
           f"{d.node_pre}, {d.output} = {d.out_pre}. Evaluate while {d.clock} = {d.clk_eval}: "
           f"{d.node} flips (and {d.output} becomes {d.out_fired}) when "
           f"{d.fire_function()}; the inputs must be monotonic during evaluate "
           f"(at rest = {d.inactive}, active = {d.active})"
           + (f", dual-rail pairs {', '.join(f'{a}/{b}' for a, b in d.pairs.items())} "
              "complementary once they arrive" if d.pairs else "") + ".",
           f"{d.node} is the dynamic node, a pin only for the FCR switch.",
           "", "## Truth table (end of evaluate)", "",
           "| " + " | ".join(d.inputs + [d.output]) + " |",
           "|" + "---|" * (len(d.inputs) + 1)]
    out += ["| " + " | ".join(str(v[p]) for p in d.inputs) + f" | {d.evaluate_output(v)} |"
            for v in d.legal_vectors()]
    return out


def flop_section(cell, lib_dir):
    """Flip-flops: function, CLK -> Q at the middle of its tables, setup/hold at the middle
    of theirs, pulse widths, per corner, read from the committed Liberty."""
    from shtick.views.tspc import Flop
    ff = Flop(cell)
    if ff.uses_state():
        outs = ", ".join(f"{o} = {ff.function(o)}" for o in ff.outputs)
        out = [f"Toggle flip-flop (TSPC divide-by-2): its only input is its clock, and at "
               f"every {_ING[ff.edge]} edge of {ff.clock} the state IQ becomes "
               f"{ff.next_state()} (Liberty next_state, read from the transistors); {outs}"
               f" ({', '.join(ff.outputs)} run at half the clock frequency). Its inner nodes "
               "are dynamic: the clock must keep running (reports/dividers.md gives the "
               "working frequency range). The first state after power-up is unknown.", ""]
    else:
        out = [f"Edge-triggered flip-flop (TSPC): at every {_ING[ff.edge]} edge of {ff.clock}, "
               f"{ff.output} <= {ff.next_state()}. Its inner nodes are dynamic: the clock "
               "must keep running.", ""]
    out += ["## Delays", ""]
    found = _found(lib_dir)
    libs = _cell_groups(cell, found)
    if libs is None:
        return out + ["not characterised yet"]
    out += _table_head(found)
    out += _clocked_rows(libs, ff.clock, ff.outputs, ff.inputs, _mid)
    if not ff.uses_state():
        out += ["", "CLK -> Q at the middle index of its tables (mid slew, mid load); setup "
                "and hold at the middle index of theirs. Criteria: docs/dynamic-views.md."]
        return out
    out += ["", f"Delays at the middle index of each table ({_mid_slew(libs, ff.output):g} ns "
            f"clock slew, {_load_mid():g} pF). The state's energy per edge is on the "
            f"{ff.output} arc; the other outputs' arcs were characterised with "
            f"{ff.output} at the grid's smallest load (they are driven from it).", ""]
    out += clock_slew_section(cell, ff, libs, found, lib_dir)
    return out


def _load_mid():
    from shtick.characterise.corners import INDEX_LOAD_PF
    return INDEX_LOAD_PF[len(INDEX_LOAD_PF) // 2]


def clock_slew_section(cell, ff, libs, found, lib_dir):
    """The measured clock-slew limit: max_transition of the clock pin in each Liberty, and
    the slews at which the cell toggled or not (lib/shtick_hv_datasheet.json)."""
    out = ["## Clock slew limit", ""]
    out += [f"The cell toggles only when its {ff.clock} edges are fast enough: "
            f"max_transition on {ff.clock} is {_claimed_limits(libs, found, ff.clock)}"
            + ", and its tables stop there. It was found by simulation, not chosen: at "
            "each slew of the library grid the extracted cell is clocked for a few cycles "
            "at the grid's smallest and largest load, and the limit is the largest slew up "
            "to which it toggles cleanly at every corner.", ""]
    sheet = Path(lib_dir) / "shtick_hv_datasheet.json"
    if sheet.exists():
        corners = json.loads(sheet.read_text())["corners"]
        out += _slew_table(corners, cell.name, "toggles", "fails")
    return out


def fsm_section(cell, lib_dir):
    """A clocked cell with several state bits (the 2/3 divider cell): its state machine as
    read from the transistors, its arcs, constraints and pulse widths, the measured clock
    slew limit, and the netlist it was characterised on."""
    from shtick.views.fsm import StateMachine
    m = StateMachine(cell)
    e = _ING[m.edge]
    outs = ", ".join(f"{o} = {'!' if m.functions[o].startswith('IQN_') else ''}"
                     f"{m.functions[o].split('_', 1)[1]}" for o in m.outputs)
    hidden = [b for b in m.bits if all(m.functions[o].split("_", 1)[1] != b
                                       for o in m.outputs)]
    out = [f"Clocked state machine (read from the transistors, shtick.views.fsm): state bits "
           f"{', '.join(m.bits)} (the cell's own nets), all loaded at every {e} edge of "
           f"{m.clock}; {outs}" + (f"; {', '.join(hidden)} is internal" if hidden else "")
           + ". Its inner nodes are dynamic: the clock must keep running "
           "(reports/dividers.md gives the working frequency range). It has no reset: the "
           "first state after power-up is unknown.", "",
           "Next state (Liberty statetable rows, Verilog model; unreached states as 0):", ""]
    out += [f"- {b}' = {m.next_state(b)}" for b in m.bits]
    out += ["", "| " + " | ".join(m.bits) + " | " + " | ".join(m.outputs) + " |",
            "|" + "---|" * (len(m.bits) + len(m.outputs))]
    out += ["| " + " | ".join(map(str, s)) + " | "
            + " | ".join(str(m.output(o, s)) for o in m.outputs) + " |" for s in m.states]
    out += ["", "(the states the cell reaches)", "", "## Delays", ""]
    found = _found(lib_dir)
    libs = _cell_groups(cell, found)
    if libs is None:
        return out + ["not characterised yet"]
    sheet = Path(lib_dir) / "shtick_hv_datasheet.json"
    corners = json.loads(sheet.read_text())["corners"] if sheet.exists() else {}
    nets = sorted({r[cell.name].get("netlist", "extracted") for r in corners.values()
                   if cell.name in r})
    if nets:
        out += [f"This cell was characterised on its {' and '.join(nets)} netlist"
                + (" (no layout yet: the figures are the transistors' alone, without "
                   "wiring capacitance; they will be regenerated on the extracted cell once "
                   "its layout lands)" if "schematic" in nets else "") + ".", ""]
    out += _table_head(found)
    # checks at the fastest data and clock slews (the first entry of their tables)
    out += _clocked_rows(libs, m.clock, m.outputs, m.inputs,
                         lambda t: float(t.get_array("values")[0][0]))
    out += ["", f"Delays at the middle index of each table ({_mid_slew(libs, m.outputs[0]):g} ns "
            f"clock slew, {_load_mid():g} pF); setup and hold at the fastest data and clock "
            "slews of their tables. No internal power is given for this cell. Criteria: "
            "docs/dynamic-views.md.", ""]
    out += ["## Clock slew limit", "",
            f"The cell follows its state machine only when its {m.clock} edges are fast "
            f"enough: max_transition on {m.clock} is {_claimed_limits(libs, found, m.clock)}"
            + ", and its tables stop there. It was found by simulation, not chosen: at each "
            "slew of the library grid the cell is clocked through every (P, MODIN) vector "
            "at the grid's smallest and largest load, and the limit is the largest slew up "
            "to which every sample agrees with the state machine at every corner.", ""]
    out += _slew_table(corners, cell.name, "works", "fails")
    return out


def page(cell, plan, lib_dir):
    kind = classify(cell)
    if kind:
        return dynamic_page(cell, plan, lib_dir, kind)
    lg = Logic(cell)
    w, h = plan["width_nm"] / 1000, plan["height_nm"] / 1000
    out = [f"# {cell.name}", "",
           f"Role: {plan.get('role', 'logic')}. Size {w:.2f} x {h:.2f} um "
           f"({plan['width_nm'] // plan['site_nm']} sites), area {w * h:.2f} um2.", "",
           f"![{cell.name} layout]({cell.name}.png)", "",
           "## Pins", "", "| pin | direction |", "|---|---|"]
    out += [f"| {p} | {DIRECTION.get(cell.directions.get(p), '?')} |" for p in cell.pins]
    if cell.devices and lg.outputs:
        out += ["", "## Function", ""]
        static = lg.is_static()
        out += [f"- {o} = {lg.function(o) if static else 'dynamic'}" for o in lg.outputs]
        out += ["", "## Truth table", "",
                "| " + " | ".join(lg.inputs + lg.outputs) + " |",
                "|" + "---|" * (len(lg.inputs) + len(lg.outputs))]
        out += ["| " + " | ".join(map(str, bits + outs)) + " |" for bits, outs in lg.truth_table()]
    out += ["", "## Delays", ""] + delays_section(cell, lib_dir) + [""]
    return "\n".join(out)


def dynamic_page(cell, plan, lib_dir, kind):
    role = dict(domino='dynamic logic', flop='flip-flop',
                fsm='clocked state machine (2/3 divider cell)').get(kind,
                                                                  'charge-recycling switch')
    if plan is None:
        out = [f"# {cell.name}", "", f"Role: {role}. No layout yet (its size, picture and LEF "
               "come with it).", "", "## Pins", "", "| pin | direction |", "|---|---|"]
    else:
        w, h = plan["width_nm"] / 1000, plan["height_nm"] / 1000
        out = [f"# {cell.name}", "",
               f"Role: {role}. "
               f"Size {w:.2f} x {h:.2f} um ({plan['width_nm'] // plan['site_nm']} sites), "
               f"area {w * h:.2f} um2.", "",
               f"![{cell.name} layout]({cell.name}.png)", "",
               "## Pins", "", "| pin | direction |", "|---|---|"]
    out += [f"| {p} | {DIRECTION.get(cell.directions.get(p), '?')} |" for p in cell.pins]
    out += ["", "## Function", ""]
    if kind == "flop":
        out += flop_section(cell, Path(lib_dir)) + [""]
    elif kind == "fsm":
        out += fsm_section(cell, Path(lib_dir)) + [""]
    elif kind == "domino":
        out += dynamic_function(cell)
        out += ["", "## Delays", ""] + dynamic_delays_section(cell, Path(lib_dir)) + [""]
    else:
        sw = Switch(cell)
        a, b = sw.ends
        out += [f"FCR switch: while {sw.gate} = 1 it joins {a} and {b}, the dynamic nodes of "
                "an n-type and a p-type gate, so that charge flows between them in precharge. "
                "It decides no logic value.", "", "## Delays", "",
                "No timing arcs (pins, capacitance and leakage only).", ""]
    return "\n".join(out)


def write_datasheets(build_dir, cells, out_dir, lib_dir=ROOT / "lib"):
    build_dir, out_dir = Path(build_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = []
    for c in cells:
        pj = build_dir / f"{c.name}.plan.json"
        if not pj.exists() and classify(c) == "fsm":
            # a cell without a layout yet (the 2/3 divider cell): no size, no picture
            (out_dir / f"{c.name}.md").write_text(dynamic_page(c, None, Path(lib_dir), "fsm"))
            continue
        plan = json.loads(pj.read_text())
        (out_dir / f"{c.name}.md").write_text(page(c, plan, Path(lib_dir)))
        width = max(120, round(PICTURE_H * plan["width_nm"] / plan["height_nm"]))
        jobs.append((build_dir / f"{c.name}.gds", out_dir / f"{c.name}.png", width))
    if jobs:
        draw_pictures(jobs)


def main(argv=None):
    from shtick.netlist.cdl import parse_cdl
    args = sys.argv[1:] if argv is None else argv
    lib_dir = ROOT / "lib"
    if len(args) == 5 and args[3] == "--lib-dir":
        lib_dir = Path(args[4])
        args = args[:3]
    if len(args) != 3:
        print("usage: python -m shtick.views.datasheet BUILD_DIR NETLIST.cdl OUT_DIR "
              "[--lib-dir DIR]", file=sys.stderr)
        return 2
    write_datasheets(args[0], parse_cdl(args[1]), args[2], lib_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
