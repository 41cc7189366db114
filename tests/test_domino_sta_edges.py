"""OpenSTA times every domino gate of the committed Liberty on the edges the circuit has
(docs/dynamic-views.md, Liberty; shtick.views.sta_edges): each data input's active edge
(n-type rising, p-type falling) to the output's fired edge as a latch D -> Q arc with the
table's delay, the evaluate clock edge to the fired edge, and the precharge clock edge to
the precharge level as a preset/clear arc that OpenSTA times when
sta_preset_clear_arcs_enabled is set; the precharge phase's pulse width bounds that arc at
the reference point. A zipper chain n -> p (the n-type output through an inverter into a
p-type input, as demo/zipper_adder.v joins its stages) is timed through the p-type gate.
Damaged copies of the Liberty (a patch applied to a copy) are caught."""
import re
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise.checks import read_liberty
from shtick.netlist.cdl import parse_cdl
from shtick.views.domino import Domino, classify
from shtick.views.sta_edges import (edge_problems, instances, library_edge_problems,
                                    precharge_bound_problems)
from sims import sta

ROOT = Path(__file__).resolve().parents[1]
CELLS = parse_cdl(ROOT / "cells" / "library.list")
DOMINO = {c.name: c for c in CELLS if classify(c) == "domino"}
CORNERS = ("tt", "ss", "ff")
LIBS = {k: ROOT / "lib" / f"{C.CORNERS[k].library}.lib" for k in CORNERS}
CASE = ROOT / "tests" / "fixtures" / "domino_sta_edges"


def _cell_block(text, cell):
    """(start, end) of `cell (name) { ... }` in a Liberty text (cells are top-level groups
    of the library, two spaces in)."""
    start = text.index(f"\n  cell ({cell}) {{")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
    return start, end


def patched(tmp_path, corner, cell, old, new, count=1):
    """A copy of the committed Liberty whose `cell` block has `old` replaced by `new`
    (`count` times, checked: the damage is planted or the test fails)."""
    text = LIBS[corner].read_text()
    a, b = _cell_block(text, cell)
    block = text[a:b]
    assert block.count(old) == count, f"{cell}: {old!r} found {block.count(old)} times"
    out = tmp_path / f"patched_{corner}.lib"
    out.write_text(text[:a] + block.replace(old, new) + text[b:])
    return out


def test_every_domino_cell_is_in_the_check():
    assert {d.ntype for d in map(Domino, DOMINO.values())} == {True, False}
    assert len(DOMINO) >= 10, sorted(DOMINO)


def test_case_edges_are_the_circuits(tmp_path):
    """The case's netlist (p_and2 and n_and2, every pin on a port): report_edges from every
    pin of both instances gives the circuit's edges with the tt tables' delays."""
    insts = instances(CASE / "edges.v", CELLS)
    assert {i: c.name for i, c in insts.items()} == {"u1": "p_and2", "u2": "n_and2"}
    assert edge_problems(LIBS["tt"], CASE / "edges.v", "t", insts, tmp_path) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_every_domino_cell_has_the_circuits_edges(corner, tmp_path):
    assert library_edge_problems(LIBS[corner], CELLS, tmp_path) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_precharge_pulse_width_bounds_the_precharge_arc(corner):
    assert precharge_bound_problems(LIBS[corner], CELLS) == []


# -- damaged copies ----------------------------------------------------------------------------
@pytest.mark.damage(32, "Liberty of p_and2 with AN negated in the latch data_in (OpenSTA: "
                        "AN rising -> Y falling)", "OpenSTA report_edges against the circuit")
def test_p_type_data_sense_swapped_is_caught(tmp_path):
    d = Domino(DOMINO["p_and2"])
    data = d.latch_data()
    assert "(AN)" in data, data
    bad = patched(tmp_path, "tt", "p_and2", f'data_in : "{data}";',
                  f'data_in : "{data.replace("(AN)", "(!AN)")}";')
    problems = library_edge_problems(bad, CELLS, tmp_path / "run")
    assert problems and all(p.startswith("p_and2 ") for p in problems), problems
    assert any("AN -> Y" in p and "^ -> v" in p for p in problems), problems


@pytest.mark.damage(33, "Liberty of p_carry with the CN data arc's tables on the wrong "
                        "output edge (cell_rise, rise_transition)", "OpenSTA report_edges "
                        "against the circuit")
def test_p_type_data_edge_swapped_is_caught(tmp_path):
    text = LIBS["tt"].read_text()
    a, b = _cell_block(text, "p_carry")
    block = text[a:b]
    arc = re.search(r'related_pin : "CN";\s*timing_sense : positive_unate;\s*'
                    r'timing_type : combinational;\s*cell_fall(?:.|\n)*?fall_transition', block)
    assert arc, "p_carry's CN arc changed shape; update this damage case"
    swapped = arc[0].replace("cell_fall", "cell_rise").replace("fall_transition",
                                                               "rise_transition")
    block = block[:arc.start()] + swapped + block[arc.end():]
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:a] + block + text[b:])
    problems = library_edge_problems(bad, CELLS, tmp_path / "run")
    assert problems and all(p.startswith("p_carry ") for p in problems), problems
    assert any("CN -> CO" in p for p in problems), problems


@pytest.mark.damage(34, "Liberty of p_or2 with its precharge as a clear (its output rises: "
                        "OpenSTA builds no edge)", "OpenSTA report_edges against the circuit")
def test_p_type_precharge_as_clear_is_caught(tmp_path):
    bad = patched(tmp_path, "tt", "p_or2", "preset", "clear", count=2)
    problems = library_edge_problems(bad, CELLS, tmp_path / "run")
    assert problems and all(p.startswith("p_or2 ") for p in problems), problems
    assert any("CLKB -> Y" in p and "precharge" in p for p in problems), problems


# -- the stated bound of the precharge edge: a gate at the measured pulse width --------------
def _bound_case(tmp_path, cell, delta):
    """A copy of the tt Liberty whose `cell` has its precharge pulse width set to the
    precharge arc's delay at the reference point plus `delta` ns."""
    d = Domino(DOMINO[cell])
    g = read_liberty(LIBS["tt"]).get_group("cell", cell)
    attr = "min_pulse_width_low" if d.clk_pre == 0 else "min_pulse_width_high"
    width = g.get_group("pin", d.clock)[attr]
    pre = "fall" if d.fired_edge() == "rise" else "rise"
    tab = next(t.get_group(f"cell_{pre}")
               for t in g.get_group("pin", d.output).get_groups("timing")
               if str(t["related_pin"]).strip('"') == d.clock and t.get_groups(f"cell_{pre}"))
    delay = float(tab.get_array("values")[C.CAP_POINT[0]][C.CAP_POINT[1]])
    bad = patched(tmp_path, "tt", cell, f"{attr} : {width};", f"{attr} : {delay + delta:.6f};")
    return precharge_bound_problems(bad, CELLS)


@pytest.mark.gate("precharge pulse width bounds the precharge arc",
                  "min_pulse_width of the precharge phase >= precharge delay at CAP_POINT",
                  "p_and2 width 1 ps below the delay", "fail")
def test_precharge_bound_fails_just_below(tmp_path):
    problems = _bound_case(tmp_path, "p_and2", -0.001)
    assert len(problems) == 1 and problems[0].startswith("p_and2: CLKB min_pulse_width_high")


@pytest.mark.gate("precharge pulse width bounds the precharge arc",
                  "min_pulse_width of the precharge phase >= precharge delay at CAP_POINT",
                  "n_and2 width equal to the delay", "pass")
def test_precharge_bound_holds_at_the_delay(tmp_path):
    assert _bound_case(tmp_path, "n_and2", 0.0) == []


# -- a zipper chain n -> p ------------------------------------------------------------------
CHAIN = """module chain (clk, clkb, a, b, c, z);
  input clk, clkb, a, b, c; output z;
  wire w1, w2, d1, d2;
  n_and2 u1 (.A(a), .B(b), .CLK(clk), .Y(w1), .DN(d1));
  inv_x1 u2 (.A(w1), .Y(w2));
  p_and2 u3 (.AN(w2), .BN(c), .CLKB(clkb), .Y(z), .DP(d2));
endmodule
"""


def chain_paths(lib, tmp_path):
    """OpenSTA on n_and2 -> inv_x1 -> p_and2 (CLKB the complement of CLK, both gates
    evaluating in the same phase): the max paths into u3/AN and to z."""
    v = tmp_path / "chain.v"
    v.write_text(CHAIN)
    rc, out = sta(f"""read_liberty {lib}
read_verilog {v}
link_design chain
create_clock -name clk -period 10 [get_ports clk]
create_clock -name clkb -period 10 -waveform {{5 10}} [get_ports clkb]
set_input_delay 1 -clock clk [get_ports {{a b}}]
set_input_delay 0 -clock clk [get_ports c]
set_output_delay 0 -clock clk -clock_fall [get_ports z]
puts "PATH into"
report_checks -path_delay max -to u3/AN -digits 4
puts "PATH out"
report_checks -path_delay max -to z -digits 4
""", tmp_path)
    assert rc == 0 and "Warning" not in out and "Error" not in out, out
    into, out_path = out.split("PATH into", 1)[1].split("PATH out", 1)
    return into, out_path


def chain_timed_through_p_gate(into, out_path):
    """The n-type stage's fired (rising) output reaches u3/AN falling, u3 borrows for it,
    and the path to z starts at u3 with that time, AN falling -> Y falling."""
    borrowed = re.search(r"([-\d.]+)\s+[-\d.]+\s+time borrowed from endpoint", into)
    given = re.search(r"([-\d.]+)\s+[-\d.]+\s+time given to startpoint", out_path)
    return bool(re.search(r"Startpoint: u1 ", into) and re.search(r"\^ u1/Y \(n_and2\)", into)
                and re.search(r"v u3/AN \(p_and2\)", into)
                and re.search(r"Startpoint: u3 ", out_path)
                and re.search(r"v u3/AN \(p_and2\)\n.*v u3/Y \(p_and2\)", out_path)
                and borrowed and given and float(given[1]) == float(borrowed[1]) > 0)


def test_zipper_chain_n_to_p_is_timed_through_the_p_type_gate(tmp_path):
    into, out_path = chain_paths(LIBS["tt"], tmp_path)
    assert chain_timed_through_p_gate(into, out_path), into + out_path


@pytest.mark.damage(35, "Liberty of p_and2 as the latch of its dynamic node (data_in the "
                        "active-low condition, output IQN, precharge a clear)",
                    "OpenSTA timing of an n -> p zipper chain through the p-type gate")
def test_zipper_chain_on_the_node_form_is_caught(tmp_path):
    d = Domino(DOMINO["p_and2"])
    text = LIBS["tt"].read_text()
    a, b = _cell_block(text, "p_and2")
    block = text[a:b]
    for old, new in ((f'data_in : "{d.latch_data()}";', f'data_in : "{d.fire_function()}";'),
                     ('function : "IQ";', 'function : "IQN";'), ("preset", "clear")):
        assert old in block, f"p_and2 changed shape ({old!r}); update this damage case"
        block = block.replace(old, new)
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:a] + block + text[b:])
    into, out_path = chain_paths(bad, tmp_path)
    assert not chain_timed_through_p_gate(into, out_path), into + out_path


def test_demo_sta_script_times_the_precharge_arcs(tmp_path):
    """demo/sta.tcl's setting of the preset/clear arcs is a variable OpenSTA knows: after it,
    OpenSTA times them (a misspelt variable is only a Tcl variable, and the arcs stay off)."""
    lines = [ln for ln in (ROOT / "demo" / "sta.tcl").read_text().splitlines()
             if re.match(r"\s*set\s+\w*preset", ln)]
    assert len(lines) == 1, lines
    rc, out = sta("\n".join(["puts \"BEFORE [sta::preset_clr_arcs_enabled]\"", lines[0],
                             "puts \"AFTER [sta::preset_clr_arcs_enabled]\""]) + "\n", tmp_path)
    assert rc == 0 and "BEFORE 0" in out and "AFTER 1" in out, out
