"""The clocked dynamic cells compute their functions, and their views say so.

* Function (kit, slow): every domino cell of cells/dynamic.cdl, Magic-extracted with
  parasitic capacitance, simulated in ngspice at tt (3.3 V, 25 C) and ss (3.0 V, 125 C)
  with a realistic clock (4 ns precharge, 4 ns evaluate, 0.12 ns clock and data slews, the
  output loaded by 20 fF) over every legal input vector twice: once with the inputs set
  during precharge and held through evaluate, once domino style (inputs at rest in
  precharge, going active 0.5 ns into evaluate: monotonic rest -> active transitions only;
  dual-rail pairs go from null to complementary values). The output must be back at its
  precharge level at the end of every precharge and equal the cell's specified function
  (SPEC below, written from the cells' descriptions, not from their transistors) at the end
  of every evaluate. Icarus runs the Verilog model (lib/shtick_hv.v) on the same schedule
  and must give the same values at the same instants.
* Views (fast): the committed Liberty files describe each domino cell as a latch its clock
  resets to the precharge level (enable, data_in the output's evaluate value, clear for an
  n-type / preset for a p-type gate, output IQ), with its clock arcs, data arcs, setup/hold
  checks and pulse widths; the Verilog specify blocks name the same arcs; OpenSTA reads the
  library without warnings and times a chain of domino gates as latches (borrowing), without
  propagating the clock through their outputs; the FCR switch has capacitance and leakage
  and no timing.
* Tables (kit, slow): each domino cell's evaluate and precharge clock arcs re-simulated off
  the grid under every vector that fires the cell: the Liberty tables' interpolation within
  10 % of the slowest of them (a table is the arc's worst case), at tt and ss.
"""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise.checks import read_liberty
from shtick import cores
from shtick.netlist.cdl import parse_cdl
from shtick.views.domino import Domino, Switch, classify
from shtick.views.verilog import write_verilog
from sims import icarus_samples, sta

ROOT = Path(__file__).resolve().parents[1]
DYNAMIC = ROOT / "cells" / "dynamic.cdl"
LIBRARY = ROOT / "cells" / "library.list"
LIB_DIR = ROOT / "lib"
CELLS = parse_cdl(DYNAMIC)
DOMINO = [c for c in CELLS if classify(c) == "domino"]
SWITCHES = [c for c in CELLS if classify(c) == "switch"]
CORNERS = ("tt", "ss")
LIBS = {k: LIB_DIR / f"{C.CORNERS[k].library}.lib" for k in CORNERS}


def _maj(a, b, c):
    return (a & b) | (a & c) | (b & c)


# Each cell's function as its description states it (cells/dynamic.cdl comments):
# the output value after an evaluate phase whose inputs ended at the vector v (pin -> 0/1).
# Dual-rail pairs carry X and XN = !X; p-type inputs are active low.
SPEC = {
    "n_and2": lambda v: v["A"] & v["B"],
    "n_or2": lambda v: v["A"] | v["B"],
    "n_xor2": lambda v: v["A"] ^ v["B"],
    # p-type: the node rises (output falls) when the active-low condition holds
    "p_and2": lambda v: 1 - ((1 - v["AN"]) & (1 - v["BN"])),
    "p_or2": lambda v: 1 - ((1 - v["AN"]) | (1 - v["BN"])),
    "p_xor2": lambda v: 1 - (v["A"] ^ v["B"]),
    "n_carry": lambda v: _maj(v["A"], v["B"], v["C"]),
    # the zipper n-type Sum: the node carries the sum, the output SN its complement
    "n_sum": lambda v: 1 - (v["A"] ^ v["B"] ^ v["C"]),
    "p_carry": lambda v: 1 - _maj(1 - v["AN"], 1 - v["BN"], 1 - v["CN"]),
    "p_sum": lambda v: 1 - (v["A"] ^ v["B"] ^ v["C"]),
}
# output level in precharge: n-type gates 0 (node high), p-type gates 1 (node low)
PRECHARGE_OUT = {n: (0 if n.startswith("n_") else 1) for n in SPEC}

# The schedule (ns): a realistic clock for these cells at both corners (every phase above
# the Liberty min_pulse_width of every cell at ss), clock and data edges at the library's
# mid-low slew, the output loaded by about four x1 inputs.
PHASE_NS = 4.0
SLEW_NS = C.INDEX_SLEW_NS[2]
RAMP_NS = SLEW_NS * 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)
EARLY_NS = 0.5          # inputs change this long after the precharge edge
LATE_NS = 0.5           # domino mode: inputs go active this long after the evaluate edge
SAMPLE_BEFORE_NS = 0.1  # outputs are read this long before the next clock edge
LOAD_PF = C.INDEX_LOAD_PF[C.CAP_POINT[1]]
LOGIC_HI, LOGIC_LO = 0.8, 0.2     # fractions of the supply that read as 1 / 0


def test_every_dynamic_cell_has_a_spec():
    assert {c.name for c in DOMINO} == set(SPEC)
    assert [c.name for c in SWITCHES] == ["fcr"]


@pytest.mark.parametrize("cell", DOMINO, ids=lambda c: c.name)
def test_switch_level_agrees_with_spec(cell):
    """The transistors (shtick.views.domino) compute the specified function."""
    d = Domino(cell)
    assert d.out_pre == PRECHARGE_OUT[cell.name]
    assert d.ntype == cell.name.startswith("n_")
    for v in d.legal_vectors():
        assert d.evaluate_output(v) == SPEC[cell.name](v), (cell.name, v)


# -- the schedule ---------------------------------------------------------------------------
def schedule(cell):
    """(events, samples, stop): events {pin: [(t50 ns, level)]} from an initial level,
    samples [(t ns, expected output, label)]."""
    d = Domino(cell)
    vectors = d.legal_vectors()
    period = 2 * PHASE_NS
    rest = {p: d.inactive for p in d.inputs}
    level = {d.clock: d.clk_pre, **rest}
    events = {p: [] for p in [d.clock] + d.inputs}
    samples = []

    def drive(t, values):
        for p, v in values.items():
            if level[p] != v:
                events[p].append((t, v))
                level[p] = v
    k = 0
    for mode in ("early", "late"):
        for vec in vectors:
            t0 = k * period
            if mode == "early":
                drive(t0 + EARLY_NS, vec)
            else:
                drive(t0 + EARLY_NS, rest)
                drive(t0 + PHASE_NS + LATE_NS, vec)
            drive(t0 + PHASE_NS, {d.clock: d.clk_eval})
            drive(t0 + period, {d.clock: d.clk_pre})
            bits = "".join(str(vec[p]) for p in d.inputs)
            samples.append((t0 + PHASE_NS - SAMPLE_BEFORE_NS, PRECHARGE_OUT[cell.name],
                            f"{mode} {bits} precharge"))
            samples.append((t0 + period - SAMPLE_BEFORE_NS, SPEC[cell.name](vec),
                            f"{mode} {bits} evaluate"))
            k += 1
    return d, events, samples, k * period + PHASE_NS / 2


def _initial(d):
    return {d.clock: d.clk_pre, **{p: d.inactive for p in d.inputs}}


# -- ngspice on the extracted netlist ----------------------------------------------------------
@pytest.fixture(scope="session")
def built(library, clean_library):
    """The session's verified library build (conftest.py), which holds cells/dynamic.cdl."""
    assert {c.name for c in parse_cdl(DYNAMIC)} <= set(library["report"]["cells"])
    return clean_library


def _pwl(v0, changes, vdd):
    ramp = RAMP_NS
    pts = [f"0 {vdd * v0:.4g}"]
    lvl = v0
    for t, v in changes:
        pts += [f"{t - ramp / 2:.4f}n {vdd * lvl:.4g}", f"{t + ramp / 2:.4f}n {vdd * v:.4g}"]
        lvl = v
    return "PWL(" + " ".join(pts) + ")"


def spice_run(cell, corner, build_dir, work):
    """Output voltage at every sample instant of the schedule; returns (samples, volts)."""
    from shtick.characterise.netlist import netlist_file
    d, events, samples, stop = schedule(cell)
    work, env = C.ngspice_dir(work)        # the kit's .spiceinit, one thread
    netlist = netlist_file(build_dir, cell, work / "cell.sp", source="pex")
    vdd = corner.vdd
    lg = d.logic
    pins = {lg.vdd: "VDD", lg.vss: "VSS"}
    init = _initial(d)
    lines = [f"* {cell.name} function at {corner.library}",
             f".lib {C.MODEL_LIB} {corner.section}", f".temp {corner.temp}",
             f".include {Path(netlist).name}",
             f"XDUT {' '.join(pins.get(p, p) for p in cell.pins)} {cell.name}",
             f"VVDD VDD 0 DC {vdd}", "VVSS VSS 0 DC 0",
             f"CL {d.output} 0 {LOAD_PF}p"]
    lines += [f"V_{p} {p} 0 {_pwl(init[p], events[p], vdd)}" for p in events]
    lines += [".control", "set noaskquit", f"tran 5p {stop:.4f}n 0 20p"]
    names = []
    for n, (t, _, _) in enumerate(samples):
        lines.append(f"meas tran y{n} find v({d.output}) at={t:.4f}n")
        names.append(f"$&y{n}")
    lines += [f'echo "{" ".join(names)}" > results.txt', "quit", ".endc", ".end"]
    (work / "function.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "function.sp"], cwd=work, env=env,
                       capture_output=True, text=True)
    res = work / "results.txt"
    assert p.returncode == 0 and res.exists(), p.stdout[-2000:] + p.stderr[-2000:]
    return samples, [float(x) for x in res.read_text().split()]


def digital(v, vdd):
    return 1 if v > LOGIC_HI * vdd else 0 if v < LOGIC_LO * vdd else "x"


@pytest.fixture(scope="session")
def spice(built, tmp_path_factory):
    """{(cell, corner): (samples, volts)}, every run in parallel (one ngspice each)."""
    root = tmp_path_factory.mktemp("function")
    jobs = [(c, k) for c in DOMINO for k in CORNERS]
    with ThreadPoolExecutor(cores.jobs()) as ex:
        runs = ex.map(lambda j: spice_run(j[0], C.CORNERS[j[1]], built,
                                          root / f"{j[0].name}_{j[1]}"), jobs)
        return {(c.name, k): r for (c, k), r in zip(jobs, runs)}


@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DOMINO, ids=lambda c: c.name)
def test_extracted_cell_computes_its_function(cell, corner, spice):
    samples, volts = spice[(cell.name, corner)]
    vdd = C.CORNERS[corner].vdd
    bad = [(label, f"{v:.3f} V", want) for (_, want, label), v in zip(samples, volts)
           if digital(v, vdd) != want]
    assert len(volts) == len(samples)
    assert not bad, f"{cell.name} at {corner}: {bad}"


# -- Icarus on the Verilog model ----------------------------------------------------------------
def icarus_run(cell, lib_v, work):
    d, events, samples, stop = schedule(cell)
    init = _initial(d)
    ports = [p for p in cell.pins if cell.directions.get(p) in ("I", "O", "B")]
    decl = [f"  reg {p};" for p in [d.clock] + d.inputs] + [f"  wire {d.output}, {d.node};"]
    body = [f"    {p} = 1'b{init[p]};" for p in [d.clock] + d.inputs]
    timeline = sorted([(t, f"{p} = 1'b{v};") for p, evs in events.items() for t, v in evs]
                      + [(t, f'$display("%0d %b", {n}, {d.output});')
                         for n, (t, _, _) in enumerate(samples)])
    now = 0.0
    for t, stmt in timeline:
        body.append(f"    #{t - now:.4f} {stmt}")
        now = t
    conns = ", ".join(f".{p}({p})" for p in ports)
    tb = (["`timescale 1ns/1ps", "module tb;"] + decl
          + [f"  {cell.name} dut ({conns});", "  initial begin"] + body
          + ["    $finish;", "  end", "endmodule", ""])
    got = icarus_samples(lib_v, tb, work, 1, len(samples), specify=False)
    return samples, [g and g[0] for g in got]


@pytest.mark.parametrize("cell", DOMINO, ids=lambda c: c.name)
def test_verilog_model_computes_the_function(cell, tmp_path):
    """The committed Verilog model, on the schedule: the specified values (fast)."""
    samples, got = icarus_run(cell, LIB_DIR / "shtick_hv.v", tmp_path)
    bad = [(label, g, want) for (_, want, label), g in zip(samples, got) if g != want]
    assert not bad, f"{cell.name}: {bad}"


@pytest.mark.kit
@pytest.mark.parametrize("cell", DOMINO, ids=lambda c: c.name)
def test_verilog_agrees_with_extracted_netlist(cell, spice, tmp_path):
    """Icarus and ngspice (tt and ss) read the same logic values at every sample."""
    samples, got = icarus_run(cell, LIB_DIR / "shtick_hv.v", tmp_path)
    for corner in CORNERS:
        _, volts = spice[(cell.name, corner)]
        vdd = C.CORNERS[corner].vdd
        analog = [digital(v, vdd) for v in volts]
        diff = [(label, g, a) for (_, _, label), g, a in zip(samples, got, analog) if g != a]
        assert not diff, f"{cell.name} at {corner}: Verilog vs ngspice {diff}"


def test_committed_verilog_has_the_dynamic_models():
    text = (LIB_DIR / "shtick_hv.v").read_text()
    for c in CELLS:
        want = "\n".join(write_verilog([c]).split("\n")[4:])   # the module, no file header
        assert want.strip() in text, f"lib/shtick_hv.v is stale for {c.name}: make verilog"


# -- the Liberty view --------------------------------------------------------------------------
@pytest.fixture(scope="session")
def libs():
    return {k: read_liberty(LIBS[k]) for k in CORNERS}


ING = {"rise": "rising", "fall": "falling"}


def _eval_sop(sop, vec):
    """A Liberty sum of products ("(A&!B)|(C)", "0", "1") at the levels `vec`."""
    if sop in ("0", "1"):
        return int(sop)
    return int(any(all(vec[lit.lstrip("!")] != lit.startswith("!")
                       for lit in term.strip("()").split("&"))
                   for term in sop.split("|")))


def _q(x):
    return str(x).strip().strip('"')


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_domino_cells_are_latches_their_clock_resets(corner, libs):
    lib = libs[corner]
    for cell in DOMINO:
        d = Domino(cell)
        g = lib.get_group("cell", cell.name)
        assert g is not None, cell.name
        latch = g.get_group("latch")
        assert latch.args == ["IQ", "IQN"]
        assert _q(latch["enable"]) == (d.clock if d.clk_eval else "!" + d.clock)
        # the precharge takes the output to 0 (n-type: clear) or 1 (p-type: preset)
        reset = "clear" if PRECHARGE_OUT[cell.name] == 0 else "preset"
        assert _q(latch[reset]) == (d.clock if d.clk_pre else "!" + d.clock)
        assert latch[{"clear": "preset", "preset": "clear"}[reset]] is None
        # data_in is the output's value at the end of evaluate: the specified function on
        # every legal vector, the transistors' on every vector
        data_in = _q(latch["data_in"])
        for v in d.vectors():
            assert _eval_sop(data_in, v) == d.evaluate_output(v), (cell.name, v)
            if d.legal(v):
                assert _eval_sop(data_in, v) == SPEC[cell.name](v), (cell.name, v)
        clk = g.get_group("pin", d.clock)
        assert _q(clk["clock"]) == "true"
        assert float(clk["capacitance"]) > 0
        assert float(clk["min_pulse_width_high"]) > 0 and float(clk["min_pulse_width_low"]) > 0
        node = g.get_group("pin", d.node)
        assert _q(node["direction"]) == "inout" and not node.get_groups("timing")
        assert float(node["capacitance"]) > 0
        out = g.get_group("pin", d.output)
        assert _q(out["function"]) == "IQ"
        fe = d.fired_edge()
        pe = "fall" if fe == "rise" else "rise"
        want = {(d.clock, f"{ING[d.eval_edge()]}_edge", fe), (d.clock, reset, pe)} \
            | {(p, "combinational", fe) for p in d.inputs}
        got = set()
        for t in out.get_groups("timing"):
            kinds = [e for e in ("rise", "fall") if t.get_groups(f"cell_{e}")]
            assert len(kinds) == 1, (cell.name, _q(t["related_pin"]))
            shape = t.get_group(f"cell_{kinds[0]}").get_array("values").shape
            assert shape[0] >= 5 and shape[1] >= 5
            got.add((_q(t["related_pin"]), _q(t["timing_type"]), kinds[0]))
        assert got == want, cell.name
        close = "falling" if d.clk_eval else "rising"
        for p in d.inputs:
            pin = g.get_group("pin", p)
            assert float(pin["capacitance"]) > 0
            checks = {_q(t["timing_type"]): t for t in pin.get_groups("timing")}
            assert set(checks) == {f"setup_{close}", f"hold_{close}"}, (cell.name, p)
            for t in checks.values():
                assert _q(t["related_pin"]) == d.clock
                edge = "rise" if d.active else "fall"
                assert t.get_groups(f"{edge}_constraint"), (cell.name, p)
        assert len(g.get_groups("leakage_power")) == 2 ** len(d.logic.inputs)
        assert max(float(x["value"]) for x in g.get_groups("leakage_power")) < 1e5, \
            f"{cell.name}: a leakage state above 0.1 uW (a DC fight?)"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_switch_has_pins_and_no_timing(corner, libs):
    for cell in SWITCHES:
        sw = Switch(cell)
        g = libs[corner].get_group("cell", cell.name)
        for p in [sw.gate] + sw.ends:
            pin = g.get_group("pin", p)
            assert float(pin["capacitance"]) > 0, p
            assert not pin.get_groups("timing")
        assert _q(g.get_group("pin", sw.gate)["direction"]) == "input"
        assert {_q(g.get_group("pin", p)["direction"]) for p in sw.ends} == {"inout"}
        assert len(g.get_groups("leakage_power")) == 2
        assert "is_decap_cell" not in [a.name for a in g.attributes]


def _specify(text, cell):
    body = re.search(rf"module {cell} \((?:.|\n)*?endmodule", text)[0]
    paths = set(re.findall(r"\((posedge|negedge) (\w+) => \((\w+) : [^)]*\)\) = \(0, 0\);",
                           body))
    checks = set(re.findall(r"\$setuphold \((posedge|negedge) (\w+), (posedge|negedge) (\w+),",
                            body))
    widths = set(re.findall(r"\$width \((posedge|negedge) (\w+),", body))
    return paths, checks, widths


def test_specify_blocks_name_the_liberty_arcs(libs):
    """Each Liberty arc of a domino cell has its specify path (edge included), each setup/
    hold pair its $setuphold, each min_pulse_width its $width; nothing more."""
    text = (LIB_DIR / "shtick_hv.v").read_text()
    lib = libs["tt"]
    edge = {"rise": "posedge", "fall": "negedge"}
    for cell in DOMINO:
        d = Domino(cell)
        g = lib.get_group("cell", cell.name)
        paths, checks, widths = _specify(text, cell.name)
        want_paths, want_checks = set(), set()
        for t in g.get_group("pin", d.output).get_groups("timing"):
            rel, tt = _q(t["related_pin"]), _q(t["timing_type"])
            out_edge = "rise" if t.get_groups("cell_rise") else "fall"
            if tt.endswith("_edge"):
                want_paths.add(("posedge" if tt == "rising_edge" else "negedge", rel,
                                d.output))
            elif tt in ("clear", "preset"):
                in_edge = d.close_edge()
                want_paths.add((edge[in_edge], rel, d.output))
            else:      # data arc: positive unate, the input moves the way the output does
                want_paths.add((edge[out_edge], rel, d.output))
        for p in d.inputs:
            for t in g.get_group("pin", p).get_groups("timing"):
                tt = _q(t["timing_type"])
                clk_edge = "posedge" if tt.endswith("rising") else "negedge"
                dat = "posedge" if t.get_groups("rise_constraint") else "negedge"
                want_checks.add((clk_edge, _q(t["related_pin"]), dat, p))
        assert paths == want_paths, cell.name
        assert checks == want_checks, cell.name
        assert widths == {("posedge", d.clock), ("negedge", d.clock)}


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_library_clean(corner, tmp_path):
    n = len(parse_cdl(LIBRARY))
    rc, out = sta(f"read_liberty {LIBS[corner]}\n"
                   f"puts \"cells [llength [get_lib_cells {C.CORNERS[corner].library}/*]]\"\n",
                   tmp_path)
    assert rc == 0 and "Warning" not in out and "Error" not in out, out
    assert f"cells {n}" in out, out


def test_opensta_times_a_domino_chain_as_latches(tmp_path):
    """n_and2 -> n_or2 -> n_carry on one clock and p_and2 -> p_or2 on its complement:
    latch endpoints with time borrowing, each stage's fired edge timed through the next
    stage's data arc (n-type: rising, p-type: falling), and no output pin is a clock."""
    v = tmp_path / "chain.v"
    v.write_text("""module chain (clk, clkb, a, b, c, y, z);
  input clk, clkb, a, b, c; output y, z;
  wire w1, w2, w3, d1, d2, d3, d4, d5;
  n_and2 u1 (.A(a), .B(b), .CLK(clk), .Y(w1), .DN(d1));
  n_or2 u2 (.A(w1), .B(c), .CLK(clk), .Y(w2), .DN(d2));
  n_carry u3 (.A(w2), .B(a), .C(b), .CLK(clk), .CO(y), .DN(d3));
  p_and2 u4 (.AN(a), .BN(b), .CLKB(clkb), .Y(w3), .DP(d4));
  p_or2 u5 (.AN(w3), .BN(c), .CLKB(clkb), .Y(z), .DP(d5));
endmodule
""")
    rc, out = sta(f"""read_liberty {LIBS['tt']}
read_verilog {v}
link_design chain
create_clock -name clk -period 10 [get_ports clk]
create_clock -name clkb -period 10 -waveform {{5 10}} [get_ports clkb]
set_input_delay 1 -clock clk [get_ports {{a b c}}]
set_output_delay 0 -clock clk [get_ports {{y z}}]
report_checks -path_delay max -to u3/A
report_checks -path_delay max -to u5/AN
puts "PATHS OUT"
report_checks -path_delay max -to y
report_checks -path_delay max -to z
foreach p {{u1/Y u2/Y u3/CO u4/Y u5/Y u1/CLK}} {{ puts "CLOCK $p [get_property [get_pins $p] is_clock]" }}
""", tmp_path)
    assert rc == 0 and "Warning" not in out and "Error" not in out, out
    assert "positive level-sensitive latch clocked by clk" in out, out
    assert "negative level-sensitive latch clocked by clkb" in out, out
    assert "time borrowed from endpoint" in out or "time given to startpoint" in out, out
    # the paths out of the last stages start at the latch and run through its data arc,
    # on the edge the previous stage gives it
    paths = out.split("PATHS OUT", 1)[1]
    assert re.search(r"\^ u3/A \(n_carry\)\n.*\^ u3/CO \(n_carry\)", paths), paths
    assert re.search(r"v u5/AN \(p_or2\)\n.*v u5/Y \(p_or2\)", paths), paths
    clocks = dict(re.findall(r"CLOCK (\S+) (\d)", out))
    assert clocks == {"u1/Y": "0", "u2/Y": "0", "u3/CO": "0", "u4/Y": "0", "u5/Y": "0",
                      "u1/CLK": "1"}, out


@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
def test_evaluate_arc_off_grid_within_10_percent(corner, libs, built):
    """The evaluate and precharge clock arcs re-simulated at the off-grid point (the one the
    row cells use) under every vector that fires the cell, the slowest against the
    bilinear interpolation of the committed tables
    (shtick.characterise.dynamic.domino_resim_check)."""
    from shtick.characterise.dynamic import domino_resim_check
    lib = libs[corner]
    bad = []
    for cell in DOMINO:
        rows = domino_resim_check(lib, cell, C.CORNERS[corner], built)
        assert {r[1] for r in rows} == {"cell_rise", "cell_fall", "rise_transition",
                                        "fall_transition"}, (cell.name, rows)
        bad += [(cell.name, *r) for r in rows if not r[-1]]
    assert not bad, bad
