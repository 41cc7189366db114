"""The 2/3 divider cell (tspc_div23, cells/divider.cdl) and its views: Verilog model, Liberty
(a statetable over the state bits read from the transistors) and datasheet, held against
the cell's description, Icarus, OpenSTA and fresh ngspice runs.

The cell is in the library: its views are lib/'s, characterised on its Magic-extracted
netlist, and every simulation here uses the extracted netlist of the session's fresh build
(conftest.py; shtick.characterise.fsm.netlist_source).

* Verilog: three models in a chain (CLKOUT -> CLK of the next, MODOUT -> MODIN of the
  previous, P bits from the modulus) divide by every modulus 8..15 in Icarus; a model whose
  next state ignores P is caught.
* ngspice (the cell's netlist) and Icarus (the model) agree, sample by sample, on the
  same irregular CLK / P / MODIN sequence at tt and ss; the run starts with the state
  machine's synchronising word (no reset: both start unknown); the damaged model is
  caught.
* Liberty: its statetable agrees with the cell's description; OpenSTA reads both corners
  without a warning and times a chain of three cells with CLKOUT of one as the generated
  clock of the next (the CLK -> CLKOUT arc in the clock path) and MODOUT -> MODIN paths
  against it; CLK -> CLKOUT / MODOUT re-simulated off-grid agree within 10 %, and a copy
  with CLK -> CLKOUT halved is caught; the claimed clock-slew limit works, a copy
  claiming the next grid slew is caught.
* The datasheet says which netlist it was characterised on.
"""
import re
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise import fsm as F
from shtick.characterise.checks import read_liberty
from shtick.netlist.cdl import parse_cdl
from shtick.views.fsm import StateMachine
from sims import deck_head, delays, icarus, icarus_samples, ngspice_samples, sta

ROOT = Path(__file__).resolve().parents[1]
DIV23 = ROOT / "cells" / "divider.cdl"
CELL = next(c for c in parse_cdl(DIV23) if c.name == "tspc_div23")
NAME = CELL.name
BUILD = None        # the session's library build (conftest.py) once the library lists the cell
CORNERS = ("tt", "ss")
MODULI = range(8, 16)


VIEWS = ROOT / "lib"
# every corner of the library: the slew limit is the least over them all
LIMIT_CORNERS = tuple(C.CORNERS)
LIBS = {k: VIEWS / f"{C.CORNERS[k].library}.lib" for k in LIMIT_CORNERS}
MODEL = next(p for p in sorted(VIEWS.glob("*.v")) if f"module {NAME} " in p.read_text())
M = StateMachine(CELL)


def _listed():
    return NAME in {c.name for c in parse_cdl(ROOT / "cells" / "library.list")}


@pytest.fixture(scope="module", autouse=True)
def _session_build(request):
    """Once the library lists the cell, this session's fresh build (conftest.py) is made
    before any simulation, so build_dir() never reads a build of an earlier run."""
    global BUILD
    if _listed():
        BUILD = Path(request.getfixturevalue("clean_library"))


def build_dir():
    return BUILD if _listed() and F.netlist_source(BUILD, NAME) == "pex" else None


# -- the description (the comment in cells/divider.cdl), not the classifier ---------------
def spec(a, c, p, modin):
    """(A', C'): A' = !A & !(P & C), C' = MODIN & A."""
    return (int(not a and not (p and c)), int(modin and a))


def test_statetable_agrees_with_the_description():
    for k in CORNERS:
        g = read_liberty(LIBS[k]).get_group("cell", NAME)
        st = g.get_group("statetable")
        ins, nodes = [a.strip('"').split() for a in map(str, st.args)]
        assert ins == ["CLK", "P", "MODIN"]
        pins = {str(p.args[0]).strip('"'): p for p in g.get_groups("pin")}
        out_node = {}
        for o in ("CLKOUT", "MODOUT"):
            f = str(pins[o]["state_function"]).strip('"')
            out_node[o] = (f.lstrip("!"), f.startswith("!"))
        # A = CLKOUT's node, C = MODOUT's node (both held inverted, as qbA / qbC)
        assert sorted(nodes) == sorted(v[0] for v in out_node.values())
        inv = out_node["CLKOUT"][1]
        assert out_node["MODOUT"][1] == inv
        rows = [r.strip() for r in str(st["table"]).strip('"').replace("\\", "").split(",")]
        seen = 0
        for r in rows:
            i, cur, nxt = [x.split() for x in r.split(":")]
            if i[0] != "R":
                assert i[0] == "~R" and set(nxt) == {"N"}, r
                continue
            lv = lambda x: int(x == "H")       # noqa: E731
            vals = dict(zip(nodes, map(lv, cur)))
            new = dict(zip(nodes, map(lv, nxt)))
            val = lambda s, n: s[n] ^ inv    # noqa: E731 (both alike)
            a, c = val(vals, out_node["CLKOUT"][0]), val(vals, out_node["MODOUT"][0])
            got = (val(new, out_node["CLKOUT"][0]), val(new, out_node["MODOUT"][0]))
            assert got == spec(a, c, lv(i[1]), lv(i[2])), r
            seen += 1
        assert seen == len(M.states) * 4


# -- Verilog: a chain of three --------------------------------------------------------------
CHAIN_TB = """`timescale 1ns/1ps
module tb;
  reg clk;
{decls}
  initial begin
    clk = 1'b0;
{deposits}
  end
  always #1 clk = ~clk;
{monitors}
  initial begin #{stop} $finish; end
endmodule
"""


def chain_edges(model, work):
    """{modulus: [times of the rising edges of the chain's output]} (Icarus, period 2 ns)."""
    decls, deps, mons = [], [], []
    for mod in MODULI:
        bits = mod - 8
        decls.append("  wire " + ", ".join(f"c{mod}_{i + 1}, m{mod}_{i}" for i in range(3))
                     + ";")
        for i in range(3):
            nxt_mod = f"m{mod}_{i + 1}" if i < 2 else "1'b1"
            clk = "clk" if i == 0 else f"c{mod}_{i}"
            decls += [f"  {NAME} u{mod}_{i} (.CLK({clk}), .P(1'b{(bits >> i) & 1}), "
                      f".MODIN({nxt_mod}), .CLKOUT(c{mod}_{i + 1}), .MODOUT(m{mod}_{i}));"]
            deps += [f"    u{mod}_{i}.iq_{b} = 1'b{v};"
                     for b, v in zip(M.bits, M.states[0])]
        mons.append(f"  always @(posedge m{mod}_0) $display(\"{mod} %0t\", $time);")
    tb = CHAIN_TB.format(decls="\n".join(decls), deposits="\n".join(deps),
                         monitors="\n".join(mons), stop=2 * 15 * 8)
    out = {m: [] for m in MODULI}
    for ln in icarus(model, [tb], work).splitlines():
        f = ln.split()
        if len(f) == 2 and f[0].isdigit():
            out[int(f[0])].append(int(f[1]) / 1000.0)       # ps -> ns
    return out


def chain_ratios(model, work):
    got = {}
    for mod, t in chain_edges(model, work).items():
        gaps = {round((b - a) / 2.0, 3) for a, b in zip(t[2:], t[3:])}
        got[mod] = gaps if len(t) >= 5 else None
    return got


def test_verilog_chain_divides_by_every_modulus(tmp_path):
    assert chain_ratios(MODEL, tmp_path) == {m: {float(m)} for m in MODULI}


def _model_ignoring_p(tmp_path):
    """The model whose next state ignores P (P read as 0: never a divide by 3)."""
    text = MODEL.read_text()
    start = text.index(f"module {NAME} ")
    end = text.index("endmodule", start)
    body = text[start:end]
    line = next(ln for ln in body.splitlines()
                if ln.strip().startswith("iq_") and "<=" in ln and re.search(r"\bP\b", ln))
    bad_line, n = re.subn(r"~?\bP\b", "1'b0", line)
    assert n >= 1, "model changed shape; update this damage case"
    bad = tmp_path / "bad.v"
    bad.write_text(text[:start] + body.replace(line, bad_line) + text[end:])
    return bad


@pytest.mark.damage(17, "Verilog model of tspc_div23 whose next state ignores P",
                    "Icarus chain of three (moduli 8..15)")
def test_a_model_ignoring_p_fails_the_chain(tmp_path):
    got = chain_ratios(_model_ignoring_p(tmp_path), tmp_path / "iv")
    assert got != {m: {float(m)} for m in MODULI}


# -- ngspice against Icarus on the same sequence -------------------------------------------
# per cycle: (low ns, high ns); P/MODIN vectors after the synchronising word: every vector,
# in an order that swallows and counts, fixed here so that both simulators see the same
_PHASES = [(2.0, 1.6), (1.5, 2.5), (3.0, 1.5), (1.6, 1.6), (2.2, 3.0), (1.5, 1.8)]
_VECS = [(1, 1), (1, 1), (0, 1), (1, 1), (0, 0), (1, 0), (1, 1), (1, 1), (1, 1), (0, 1),
         (0, 0), (1, 1), (1, 0), (1, 1), (0, 1), (1, 1)]
SLEW_NS = C.INDEX_SLEW_NS[2]


def sequence():
    word, _ = M.synchronising_word()
    vecs = [word[0]] * F.WARMUP_CYCLES + word
    npre = len(vecs)
    vecs += [dict(zip(("P", "MODIN"), v)) for v in _VECS]
    ramp = SLEW_NS * 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)
    t, clk, data, samples = 1.0, [], {p: [] for p in M.inputs}, []
    for k, v in enumerate(vecs):
        low, high = _PHASES[k % len(_PHASES)]
        for p in M.inputs:
            data[p].append((t + 0.3, v[p]))
        t += low + ramp
        samples.append(t - ramp / 2 - 0.05)
        clk.append((t, 1))
        t += high + ramp
        clk.append((t, 0))
    samples.append(t + 3.0)
    return vecs, npre, clk, data, samples, ramp, t + 3.0


def spice_run(corner, work):
    from shtick.characterise.netlist import netlist_file
    vecs, npre, clk, data, samples, ramp, stop = sequence()
    work, env = C.ngspice_dir(work)
    bd = build_dir()
    net = netlist_file(bd, CELL, work / "cell.sp", source=F.netlist_source(bd, NAME))
    co = C.CORNERS[corner]
    v = co.vdd

    def pwl(edges, first):
        pts, lvl = [f"0 {v * first:.4g}"], first
        for t, new in edges:
            if new != lvl:
                pts += [f"{t - ramp / 2:.4f}n {v * lvl:.4g}", f"{t + ramp / 2:.4f}n {v * new:.4g}"]
                lvl = new
        return " ".join(pts)
    load = C.INDEX_LOAD_PF[C.CAP_POINT[1]]
    lines = deck_head(NAME, co, net, CELL.pins, NAME) + [f"VCLK CLK 0 PWL({pwl(clk, 0)})"]
    lines += [f"V{p} {p} 0 PWL({pwl(data[p], vecs[0][p])})" for p in M.inputs]
    lines += [f"CL{o} {o} 0 {load}p" for o in M.outputs]
    got = ngspice_samples(work, env, lines, stop, samples, M.outputs, v)
    assert len(got) == len(samples), f"ngspice measured {len(got)} of {len(samples)} samples"
    return got


def icarus_run(model, work):
    """The same sequence (edges at their 50 % times) on the model, its state deposited as
    one reached state at the start (the synchronising word makes it irrelevant)."""
    vecs, npre, clk, data, samples, _, _ = sequence()
    ev = [(t, f"CLK = 1'b{x};") for t, x in clk]
    ev += [(t, f"{p} = 1'b{x};") for p in M.inputs for t, x in data[p]]
    outs = ", ".join(M.outputs)
    ev += [(t, f'$display("%0d {" ".join("%b" for _ in M.outputs)}", {n}, {outs});')
           for n, t in enumerate(samples)]
    ev.sort(key=lambda e: e[0])
    body = delays(ev)
    conn = ", ".join(f".{p}({p})" for p in [M.clock] + M.inputs + M.outputs)
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join([M.clock] + M.inputs)};",
          f"  wire {outs};", f"  {NAME} dut ({conn});", "  initial begin",
          f"    CLK = 1'b0; " + " ".join(f"{p} = 1'b{vecs[0][p]};" for p in M.inputs)]
    tb += [f"    dut.iq_{b} = 1'b{v};" for b, v in zip(M.bits, M.states[0])]
    tb += body + ["    $finish;", "  end", "endmodule", ""]
    return icarus_samples(model, tb, work, len(M.outputs), len(samples))


def compare(spice, model, work):
    _, npre, _, _, _, _, _ = sequence()
    ver = icarus_run(model, work)
    return [(n, a, b) for n, (a, b) in enumerate(zip(spice, ver)) if n >= npre and a != b]


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return {k: spice_run(k, tmp_path_factory.mktemp(f"sp_{k}")) for k in CORNERS}


@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
def test_netlist_and_verilog_model_agree(corner, spice, tmp_path):
    got = spice[corner]
    _, npre, _, _, _, _, _ = sequence()
    # the cell itself moves (the model is not compared with nothing)
    assert len(set(got[npre:])) >= 3, got
    assert not compare(got, MODEL, tmp_path)


@pytest.mark.kit
@pytest.mark.damage(18, "Verilog model of tspc_div23 whose next state ignores P",
                    "ngspice against Icarus on the same CLK/P/MODIN sequence")
def test_a_model_ignoring_p_disagrees_with_ngspice(spice, tmp_path):
    assert compare(spice["tt"], _model_ignoring_p(tmp_path), tmp_path / "iv")


# -- Liberty read and timed by OpenSTA (sims.sta) -------------------------------------------
# A chain as a library designer wires it: each CLKOUT reaches the next cell's CLK through a
# buf_x2, since a bare CLKOUT edge (about 0.38 ns at tt) is slower than the CLK slew the
# cell is characterised for (its max_transition); BARE_TOP is the chain without them.
CHAIN_TOP = f"""module top (clk, p0, p1, p2, out);
  input clk, p0, p1, p2; output out;
  wire c1, c2, c3, m1, m2, k1, k2;
  {NAME} u0 (.CLK(clk), .P(p0), .MODIN(m1), .CLKOUT(c1), .MODOUT(out));
  buf_x2 b1 (.A(c1), .X(k1));
  {NAME} u1 (.CLK(k1), .P(p1), .MODIN(m2), .CLKOUT(c2), .MODOUT(m1));
  buf_x2 b2 (.A(c2), .X(k2));
  {NAME} u2 (.CLK(k2), .P(p2), .MODIN(1'b1), .CLKOUT(c3), .MODOUT(m2));
endmodule
"""
BARE_TOP = (CHAIN_TOP.replace(".CLK(k1)", ".CLK(c1)").replace(".CLK(k2)", ".CLK(c2)")
            .replace("  buf_x2 b1 (.A(c1), .X(k1));\n", "")
            .replace("  buf_x2 b2 (.A(c2), .X(k2));\n", ""))


def _chain_script(lib, top):
    # -master_clock names the clock at the source pin (without it OpenSTA 3.1 did not
    # finish a slack search through the statetable cell in minutes)
    return (f"read_liberty {lib}\nread_verilog {top}\nlink_design top\n"
            "create_clock -name clk -period 4 [get_ports clk]\n"
            "create_generated_clock -name c1 -source [get_ports clk] -master_clock clk "
            "-divide_by 2 [get_pins u0/CLKOUT]\n"
            "create_generated_clock -name c2 -source [get_pins u0/CLKOUT] -master_clock c1 "
            "-divide_by 2 [get_pins u1/CLKOUT]\n"
            "set_propagated_clock [all_clocks]\n"
            f"set_input_transition {C.INDEX_SLEW_NS[0]} [get_ports clk]\n"
            "set_input_delay 0 -clock clk [get_ports {p0 p1 p2}]\n"
            "report_checks -from [get_pins u1/CLK] -to [get_pins u0/MODIN] "
            "-format full_clock_expanded -digits 4\n"
            "report_checks -from [get_pins u2/CLK] -to [get_pins u1/MODIN] "
            "-format full_clock_expanded -digits 4\n"
            "report_check_types -max_slew -min_pulse_width -violators\n")


@pytest.mark.damage(21, "2/3 divider chain without clock buffers (CLKOUT straight to CLK)",
                    "OpenSTA max_slew against the cell's measured CLK slew limit")
@pytest.mark.parametrize("corner", CORNERS)
def test_bare_chain_violates_the_clock_slew_limit(corner, tmp_path):
    (tmp_path / "top.v").write_text(BARE_TOP)
    rc, out = sta(_chain_script(LIBS[corner], tmp_path / "top.v"), tmp_path)
    assert rc == 0, out
    assert re.search(r"^u[12]/CLK\s.*VIOLATED", out, re.M), out


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_a_chain_with_clkout_as_a_generated_clock(corner, tmp_path):
    (tmp_path / "top.v").write_text(CHAIN_TOP)
    lim = F.claimed_slew_limit(read_liberty(LIBS[corner]), NAME, "CLK")
    rc, out = sta(_chain_script(LIBS[corner], tmp_path / "top.v"), tmp_path)
    assert rc == 0 and "Warning" not in out and "Error" not in out, out
    # the clock of u1 comes through u0's CLK -> CLKOUT arc, with its delay
    clk_path = re.findall(r"^\s*([\d.]+)\s+[\d.]+ \^ u0/CLKOUT \(" + NAME, out, re.M)
    assert clk_path and all(float(d) > 0 for d in clk_path), out
    assert re.search(r"\^ u1/MODOUT \(" + NAME, out) or re.search(r"v u1/MODOUT \(" + NAME, out)
    assert "u0/MODIN" in out and "u1/MODIN" in out and "library setup time" in out, out
    assert "VIOLATED" not in out, out
    assert lim in C.INDEX_SLEW_NS


# -- against fresh simulation -------------------------------------------------------------
@pytest.mark.kit
@pytest.mark.parametrize("corner", LIMIT_CORNERS)
def test_resimulated_arcs_within_10_percent(corner):
    rows = F.resim_check(LIBS[corner], CELL, C.CORNERS[corner], build_dir())
    assert {r[0] for r in rows} == set(M.outputs)
    bad = [r for r in rows if not r[-1]]
    assert not bad, bad


@pytest.mark.kit
@pytest.mark.damage(19, "Liberty of tspc_div23 with CLK->CLKOUT halved",
                    "off-grid re-simulation of CLK->CLKOUT")
def test_halved_clk_to_clkout_is_caught(tmp_path):
    lib = read_liberty(LIBS["tt"])
    t = lib.get_group("cell", NAME).get_group("pin", "CLKOUT").get_groups("timing")[0]
    for name in ("cell_rise", "cell_fall"):
        tab = t.get_group(name)
        tab.set_array("values", tab.get_array("values") / 2)
    damaged = tmp_path / "halved.lib"
    damaged.write_text(str(lib))
    rows = F.resim_check(damaged, CELL, C.CORNERS["tt"], build_dir())
    failed = {(r[0], r[1]) for r in rows if not r[-1]}
    assert failed == {("CLKOUT", "cell_rise"), ("CLKOUT", "cell_fall")}, rows


@pytest.mark.kit
@pytest.mark.parametrize("corner", LIMIT_CORNERS)
def test_claimed_slew_limit_works(corner):
    s, ok = F.slew_limit_check(LIBS[corner], CELL, C.CORNERS[corner], build_dir())
    assert ok, f"{NAME} does not follow its state machine at the {s} ns its Liberty claims"


@pytest.mark.kit
@pytest.mark.damage(20, "Liberty of tspc_div23 claiming a clock slew it fails",
                    "re-simulation of the state machine at the claimed slew (every corner)")
def test_a_liberty_claiming_more_slew_is_caught(tmp_path):
    text = LIBS["tt"].read_text()
    lim = F.claimed_slew_limit(read_liberty(LIBS["tt"]), NAME, "CLK")
    more = min(s for s in C.INDEX_SLEW_NS if s > lim)
    cell = text.index(f"cell ({NAME})")
    m = re.compile(r"max_transition : \S+;").search(text, text.index("pin (CLK)", cell))
    path = tmp_path / "more.lib"
    path.write_text(text[:m.start()] + f"max_transition : {more:g};" + text[m.end():])
    # the limit is the least over every corner characterised (ff included)
    for k in LIMIT_CORNERS:
        s, ok = F.slew_limit_check(path, CELL, C.CORNERS[k], build_dir())
        assert s == more
        if not ok:
            return
    pytest.fail(f"{NAME} works at {more} ns at every corner: the limit is not the largest")


# -- datasheet ----------------------------------------------------------------------------
def test_datasheet_says_what_it_was_characterised_on():
    page = (ROOT / "docs" / "datasheet" / f"{NAME}.md").read_text()
    sheet = (VIEWS / "shtick_hv_datasheet.json").read_text()
    import json
    corners = json.loads(sheet)["corners"]
    nets = {r[NAME]["netlist"] for r in corners.values()}
    assert len(nets) == 1
    (net,) = nets
    assert f"characterised on its {net} netlist" in page, page
    for k in CORNERS:
        lim = F.claimed_slew_limit(read_liberty(LIBS[k]), NAME, "CLK")
        assert f"{lim:g} ns" in page
    for b in M.bits:
        assert b in page
