"""LEF and Verilog views: written from the plan / transistors, checked against GDS / Logic."""
import re
import subprocess
from pathlib import Path

import pytest

from shtick.build import read_cells
from shtick.characterise.checks import read_liberty
from shtick.netlist.cdl import parse_cdl
from shtick.tech.frame import load_frame
from shtick.views.lef import load_plans, write_lef
from shtick.views.lef_check import check_lef, parse_lef
from shtick.views.domino import classify
from shtick.views.logic import Logic
from shtick.views.arc_check import compare, verilog_arcs
from shtick.views.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
ROW = ROOT / "cells" / "library.list"


@pytest.fixture(scope="module")
def row(library, tmp_path_factory):
    """The library cells' GDS and plans: the session's build (conftest.py)."""
    out = library["dir"]
    frame = load_frame()
    cells = read_cells(ROW, frame)
    lef = tmp_path_factory.mktemp("lef") / "shtick_hv.lef"
    lef.write_text(write_lef(load_plans(out, cells), cells, frame))
    return out, cells, frame, lef


def test_lef_has_site_and_every_macro_and_pin(row):
    out, cells, frame, lef = row
    text = lef.read_text()
    site = frame.template["row"]["site"]
    assert re.search(rf"SITE {site}\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE "
                     rf"{frame.site / 1000:.3f} BY {frame.height / 1000:.3f} ;", text)
    macros = parse_lef(text)
    assert set(macros) == {c.name for c in cells}
    for c in cells:
        assert set(macros[c.name]["pins"]) == set(c.pins), c.name
        assert all(macros[c.name]["pins"].values()), c.name


def test_lef_classes(row):
    text = row[3].read_text()
    cls = dict(re.findall(r"MACRO (\S+)\n  CLASS ([^;]+) ;", text))
    assert cls["tap"] == "CORE WELLTAP"
    assert cls["fill_x1"] == "CORE SPACER"
    assert cls["tiehi"] == "CORE TIEHIGH" and cls["tielo"] == "CORE TIELOW"
    assert cls["inv_x1"] == "CORE" and cls["decap_x4"] == "CORE"


def test_check_lef_clean(row):
    out, cells, _, lef = row
    assert check_lef(lef, out, cells) == []


@pytest.mark.damage(5, 'LEF pin moved off its drawn shape', 'LEF-vs-layout check')
def test_check_lef_catches_pin_moved_one_m2_pitch(row, tmp_path):
    out, cells, frame, lef = row
    text = lef.read_text()
    m = re.search(r"(PIN A\n(?:.*\n)*?\s+RECT )(\S+) (\S+) (\S+) (\S+) ;", text)
    assert m, "no input pin A in the LEF"
    dx = frame.m2_pitch / 1000
    moved = f"{float(m[2]) + dx:.3f} {m[3]} {float(m[4]) + dx:.3f} {m[5]}"
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:m.start(2)] + moved + text[m.end(5):])
    problems = check_lef(bad, out, cells)
    # the moved RECT is off its shape, and the pin's drawn Metal1 is left neither pin nor OBS
    assert any("PIN A " in p for p in problems), problems
    assert all("PIN A " in p or "drawn Metal1 not in the LEF's OBS or PINs" in p
               for p in problems), problems


def test_check_lef_catches_missing_pin(row, tmp_path):
    out, cells, _, lef = row
    bad = tmp_path / "bad.lef"
    bad.write_text(lef.read_text().replace("PIN A\n", "PIN AX\n", 1))
    assert any("label 'A'" in p for p in check_lef(bad, out, cells))


def test_committed_lef_is_fresh(row):
    committed = ROOT / "lib" / "shtick_hv.lef"
    assert committed.exists(), "run `make lef`"
    assert committed.read_text() == row[3].read_text(), "lib/shtick_hv.lef is stale: make lef"


def test_committed_verilog_is_fresh(row):
    committed = ROOT / "lib" / "shtick_hv.v"
    assert committed.exists(), "run `make verilog`"
    assert committed.read_text() == write_verilog(row[1]), "lib/shtick_hv.v is stale: make verilog"


VERILOG = ROOT / "lib" / "shtick_hv.v"
LIBERTIES = sorted((ROOT / "lib").glob("shtick_hv_*.lib"))
TT = next(p for p in LIBERTIES if "_tt_" in p.name)


def test_specify_arcs_equal_liberty_arcs():
    """The committed Verilog's specify arcs and every committed corner Liberty's timing
    arcs (related pin -> pin, edges and sense where the specify states them, setup/hold and
    pulse widths), cell by cell (shtick.views.arc_check)."""
    assert len(LIBERTIES) == 3, LIBERTIES
    varcs = verilog_arcs(VERILOG.read_text())
    assert set(varcs) == {c.name for c in parse_cdl(ROW)}
    assert sum(map(len, varcs.values())) > 100           # the comparison has arcs to compare
    assert compare(VERILOG, LIBERTIES) == []


def _lib_without(tmp_path, cell, pin, keep):
    """tt Liberty (liberty-parser round trip) with the timing groups of cell/pin for which
    keep(group) is false removed."""
    lib = read_liberty(TT)
    p = lib.get_group("cell", cell).get_group("pin", pin)
    before = len(p.groups)
    p.groups = [g for g in p.groups if g.group_name != "timing" or keep(g)]
    assert len(p.groups) == before - 1
    out = tmp_path / TT.name
    out.write_text(str(lib))
    return out


def test_round_tripped_liberty_still_agrees(tmp_path):
    """The damaged Liberty below is written back by liberty-parser: undamaged, that copy
    agrees with the Verilog, so what the damage tests see is the damage."""
    out = tmp_path / TT.name
    out.write_text(str(read_liberty(TT)))
    assert compare(VERILOG, [out]) == []


@pytest.mark.damage(25, 'Liberty with one timing arc removed (n_and2: the CLK -> Y precharge '
                        'arc, the CLK -> Y evaluate arc kept)', 'Verilog specify vs Liberty arcs')
def test_liberty_missing_one_arc_is_caught(tmp_path):
    bad = _lib_without(tmp_path, "n_and2", "Y",
                       lambda t: str(t["timing_type"]) != "clear")
    problems = compare(VERILOG, [bad])
    assert problems and all(p.startswith("n_and2: Verilog specify Arc(kind='delay', "
                                         "frm='CLK', to='Y', frm_edge='fall'") for p in problems), \
        problems


@pytest.mark.damage('25a', 'Verilog with one specify arc removed (inv_x1: A => Y)',
                    'Verilog specify vs Liberty arcs')
def test_verilog_missing_one_arc_is_caught(tmp_path):
    text = VERILOG.read_text()
    body = re.search(r"module inv_x1 \((?:.|\n)*?endmodule", text)[0]
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(body, body.replace("    (A => Y) = (0, 0);\n", "")))
    assert bad.read_text() != text
    problems = compare(bad, LIBERTIES)
    assert len(problems) == len(LIBERTIES), problems
    assert all(p.startswith("inv_x1: shtick_hv_") and "frm='A', to='Y'" in p
               for p in problems), problems


@pytest.mark.damage('25b', 'Verilog $setuphold of n_and2 on the wrong clock edge',
                    'Verilog specify vs Liberty arcs')
def test_verilog_check_on_wrong_edge_is_caught(tmp_path):
    text = VERILOG.read_text()
    line = "$setuphold (negedge CLK, posedge A, 0, 0);"
    body = re.search(r"module n_and2 \((?:.|\n)*?endmodule", text)[0]
    assert line in body
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(body, body.replace(line, line.replace("negedge", "posedge"))))
    problems = compare(bad, LIBERTIES)
    # per corner: setup and hold both unmatched on each side
    assert len(problems) == 4 * len(LIBERTIES), problems
    assert all(p.startswith("n_and2: ") and "to='A'" in p for p in problems), problems


def _testbench(cell):
    """Icarus testbench printing 'bits outs' per vector in Logic.truth_table() order."""
    lg = Logic(cell)
    regs = "".join(f"  reg {i};\n" for i in lg.inputs)
    wires = "".join(f"  wire {o};\n" for o in lg.outputs)
    conns = ", ".join(f".{p}({p})" for p in lg.inputs + lg.outputs)
    n = len(lg.inputs)
    assign = "".join(f"      {i} = v[{n - 1 - k}];\n" for k, i in enumerate(lg.inputs))
    fmt = "%b" * n + " " + "%b" * len(lg.outputs)
    return (f"module tb;\n{regs}{wires}  integer v;\n  {cell.name} dut({conns});\n"
            f"  initial begin\n    for (v = 0; v < {2 ** n}; v = v + 1) begin\n{assign}"
            f"      #1 $display(\"{fmt}\", {', '.join(lg.inputs + lg.outputs)});\n"
            f"    end\n  end\nendmodule\n")


def test_verilog_simulates_truth_tables(row, tmp_path):
    cells = row[1]
    lib = tmp_path / "lib.v"
    lib.write_text(write_verilog(cells))
    subprocess.run(["iverilog", "-o", str(tmp_path / "lib.vvp"), str(lib)], check=True)
    tested = 0
    for c in cells:
        lg = Logic(c)
        if classify(c) or not (c.devices and lg.inputs and lg.outputs):
            continue            # clocked cells: tests/test_dynamic_function.py
        tb = tmp_path / f"tb_{c.name}.v"
        tb.write_text(_testbench(c))
        vvp = tmp_path / f"tb_{c.name}.vvp"
        subprocess.run(["iverilog", "-s", "tb", "-o", str(vvp), str(lib), str(tb)], check=True)
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
        got = [ln for ln in run.stdout.splitlines() if re.fullmatch(r"[01xz]+ [01xz]+", ln)]
        want = ["".join(map(str, b)) + " " + "".join(map(str, o)) for b, o in lg.truth_table()]
        assert got == want, c.name
        tested += 1
    assert tested >= 3


def port_order_faults(cells, v, lef, libs):
    """Cells whose committed views do not carry the CDL's port order: (view, cell)."""
    from shtick.characterise.netlist import schematic_netlist
    bad = []
    for name, cell in cells.items():
        sig = [p for p in cell.pins if cell.directions.get(p) not in ("P", "G")]
        m = re.search(rf"module\s+{name}\s*\(([^)]*)\)", v)
        if not m or [p.strip() for p in m[1].split(",") if p.strip()] != sig:
            bad.append(("verilog", name))
        mac = re.search(rf"MACRO {name}\b(.*?)END {name}\b", lef, re.S)
        pins = re.findall(r"^\s*PIN (\S+)", mac[1], re.M) if mac else []
        if pins != [p for p in cell.pins if p in pins] or not set(pins) >= set(sig):
            bad.append(("lef", name))
        if schematic_netlist(cell).splitlines()[0].split()[2:] != cell.pins:
            bad.append(("spice", name))
    for path, text in libs.items():
        from liberty.parser import parse_liberty
        for g in parse_liberty(text).get_groups("cell"):
            name = str(g.args[0]).strip('"')
            pins = [str(p.args[0]).strip('"') for p in g.get_groups("pin")]
            if pins != [p for p in cells[name].pins if p in pins]:
                bad.append((path, name))
    return bad


def _views():
    lib = ROOT / "lib"
    cells = {c.name: c for c in parse_cdl(ROOT / "cells" / "library.list")}
    return (cells, (lib / "shtick_hv.v").read_text(), (lib / "shtick_hv.lef").read_text(),
            {p.name: p.read_text() for p in sorted(lib.glob("*.lib"))})


def test_every_view_carries_the_cdl_port_order():
    """A cell's interface is its ports in the order its CDL's .SUBCKT line states them; the
    committed Verilog module (signal ports), LEF (PIN order), every corner's Liberty (pin
    groups) and the SPICE subckt the benches instantiate carry that order (LVS holds the
    schematic to it: tests/test_lvs_alone.py)."""
    cells, v, lef, libs = _views()
    assert len(cells) >= 27 and len(libs) == 3
    assert port_order_faults(cells, v, lef, libs) == []


@pytest.mark.damage(28, "two ports of n_and2 swapped in the committed Verilog module (a copy)",
                    "the views' port-order check")
def test_a_view_with_ports_out_of_order_is_caught():
    cells, v, lef, libs = _views()
    bad_v = v.replace("module n_and2 (Y, DN, A, B, CLK)", "module n_and2 (Y, DN, B, A, CLK)")
    assert bad_v != v
    assert port_order_faults(cells, bad_v, lef, libs) == [("verilog", "n_and2")]
