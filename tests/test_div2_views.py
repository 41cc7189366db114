"""The TSPC divide-by-2 (tspc_div2, cells/divider.cdl) in the library: its views say what its
transistors do, and its Liberty holds against fresh simulation.

* Switch level: the cell classifies as a toggle flip-flop (shtick.views.tspc.Flop:
  next_state (!IQ), Q = IQ, QN = IQN) and its switch-level model toggles: from every seed,
  Q flips at each rising CLK edge and holds otherwise, QN = !Q (the SPEC below, written
  from the cell's description, not from the classifier). A copy whose first stage reads Q
  instead of qb (no longer a divider) fails both.
* Liberty: OpenSTA reads both corners clean and times paths through CLK -> Q and CLK -> QN
  into a flip-flop; an input slew above the cell's clock-slew limit is reported as a
  max_slew violation on its CLK pin.
* The clock-slew limit is real: re-simulating the extracted cell at the slew the Liberty
  claims (CLK max_transition) toggles at tt and ss, and a copy of the Liberty claiming the
  next grid slew is caught by the same re-simulation.
* CLK -> Q / QN re-simulated off-grid agree with the tables within 10 %, and a copy of the
  Liberty with CLK -> Q halved is caught.
* The extracted cell in ngspice and lib/shtick_hv.v in Icarus agree on the same irregular
  clock sequence at tt and ss (the Verilog state starts from the state ngspice shows before
  the first edge: no input sets it); a model that does not toggle is caught.
* The datasheet states the limit the Liberty holds.
"""
import re
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise import toggle as T
from shtick.characterise.checks import read_liberty
from shtick.netlist.cdl import parse_cdl
from shtick.views.tspc import Flop
from sims import deck_head, delays, icarus_samples, ngspice_samples, sta

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / "divider.cdl"
CELL = next(c for c in parse_cdl(CDL) if c.name == "tspc_div2")
LIB_DIR = ROOT / "lib"
CORNERS = ("tt", "ss")
# every corner of the library: the slew limit is the least over them all
LIMIT_CORNERS = tuple(C.CORNERS)
LIBS = {k: LIB_DIR / f"{C.CORNERS[k].library}.lib" for k in LIMIT_CORNERS}


def spec_toggles(q_before):
    return 1 - q_before


# -- switch level ---------------------------------------------------------------------------
def switch_level_toggles(cell, cycles=6):
    """True when, from the all-0 and the all-1 seed, Q follows SPEC at every rising edge
    (after the first), holds through the low phase and QN = !Q."""
    try:
        ff = Flop(cell)
    except ValueError:
        return False
    lg = ff.logic
    for seed in (0, 1):
        s = {n: seed for n in ff.nets}
        s = lg.evaluate({"CLK": 0}, s)
        s = lg.evaluate({"CLK": 1}, s)
        for _ in range(cycles):
            low = lg.evaluate({"CLK": 0}, s)
            high = lg.evaluate({"CLK": 1}, low)
            if low.get("Q") not in (0, 1) or low.get("Q") != s.get("Q"):
                return False
            if high.get("Q") != spec_toggles(low["Q"]) or high.get("QN") != 1 - high["Q"]:
                return False
            s = high
    return True


def test_div2_in_the_library_and_a_toggle():
    lib = {c.name for c in parse_cdl(ROOT / "cells" / "library.list")}
    assert "tspc_div2" in lib
    ff = Flop(CELL)
    assert (ff.clock, ff.edge, ff.inputs) == ("CLK", "rise", [])
    assert ff.next_state() == "(!IQ)"
    assert ff.functions == {"Q": "IQ", "QN": "IQN"}
    assert switch_level_toggles(CELL)


def _no_feedback():
    """tspc_div2 whose first stage is fed from Q instead of qb (it then only holds)."""
    lines = []
    for ln in CELL.text.splitlines():
        f = ln.split()
        if f and f[0] in ("MP1", "MN1"):
            assert f[2] == "qb"
            f[2] = "Q"
            ln = " ".join(f)
        lines.append(ln)
    return "\n".join(lines) + "\n"


@pytest.mark.damage(12, "divide-by-2 whose first stage reads Q instead of qb",
                    "switch-level classification and toggle check")
def test_switch_level_catches_a_divider_that_does_not_toggle(tmp_path):
    p = tmp_path / "bad.cdl"
    p.write_text(_no_feedback())
    bad = parse_cdl(p)[0]
    assert not switch_level_toggles(bad)
    try:
        assert Flop(bad).next_state() != "(!IQ)"
    except ValueError:
        pass                            # not even a flip-flop


# -- Liberty read by OpenSTA (sims.sta) ------------------------------------------------------
TOP = """module top (clk, y);
  input clk; output y;
  wire q, qn;
  tspc_div2 u0 (.CLK(clk), .Q(q), .QN(qn));
  tspc_dff u1 (.D(qn), .CLK(clk), .Q(y));
endmodule
"""


def _limit(lib):
    return T.claimed_slew_limit(lib, "tspc_div2", "CLK")


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_the_divider_arcs(corner, tmp_path):
    (tmp_path / "top.v").write_text(TOP)
    lim = _limit(read_liberty(LIBS[corner]))
    ok_slew = C.INDEX_SLEW_NS[0]
    bad_slew = min(s for s in C.INDEX_SLEW_NS if s > lim)
    common = (f"read_liberty {LIBS[corner]}\nread_verilog {tmp_path / 'top.v'}\n"
              "link_design top\ncreate_clock -name clk -period 10 [get_ports clk]\n"
              "set_propagated_clock [get_clocks clk]\n")
    rc, out = sta(common + f"set_input_transition {ok_slew} [get_ports clk]\n"
                   "report_checks -through [get_pins u0/QN] -to [get_pins u1/D] "
                   "-format full -digits 4\n"
                   "report_checks -through [get_pins u0/Q] -unconstrained -format full\n"
                   "report_check_types -max_slew -violators\n", tmp_path)
    assert rc == 0 and "Warning" not in out and "Error" not in out, out
    assert re.search(r"u0/QN \(tspc_div2\)", out), out
    assert "u0/Q (tspc_div2)" in out, out
    assert "VIOLATED" not in out, out
    rc, out = sta(common + f"set_input_transition {bad_slew} [get_ports clk]\n"
                   "report_check_types -max_slew -violators\n", tmp_path)
    assert rc == 0, out
    viol = [ln for ln in out.splitlines() if "VIOLATED" in ln]
    assert viol and all(ln.split()[0] == "u0/CLK" for ln in viol), out


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_ff_group_and_tables_stop_at_the_limit(corner):
    lib = read_liberty(LIBS[corner])
    g = lib.get_group("cell", "tspc_div2")
    f = g.get_group("ff")
    assert f.args == ["IQ", "IQN"]
    assert str(f["clocked_on"]).strip('"') == "CLK"
    assert str(f["next_state"]).strip('"') == Flop(CELL).next_state()
    clk = g.get_group("pin", "CLK")
    lim = float(clk["max_transition"])
    assert lim in C.INDEX_SLEW_NS
    assert float(clk["min_pulse_width_high"]) > 0 and float(clk["min_pulse_width_low"]) > 0
    grid = [s for s in C.INDEX_SLEW_NS if s <= lim]
    for out, func in (("Q", "IQ"), ("QN", "IQN")):
        pin = g.get_group("pin", out)
        assert str(pin["function"]).strip('"') == func
        (t,) = pin.get_groups("timing")
        assert str(t["timing_type"]) == "rising_edge"
        assert str(t["related_pin"]).strip('"') == "CLK"
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab = t.get_group(name)
            assert [float(x) for x in tab.get_array("index_1")[0]] == grid
            assert tab.get_array("values").shape == (len(grid), len(C.INDEX_LOAD_PF))
    assert len(g.get_groups("leakage_power")) == 4


@pytest.fixture(scope="module")
def built(library, clean_library):
    """The session's verified library build (conftest.py), which holds tspc_div2."""
    assert "tspc_div2" in library["report"]["cells"]
    return clean_library


# -- the slew limit --------------------------------------------------------------------------
@pytest.mark.kit
@pytest.mark.parametrize("corner", LIMIT_CORNERS)
def test_claimed_slew_limit_toggles(corner, built):
    s, ok = T.slew_limit_check(LIBS[corner], CELL, C.CORNERS[corner], built)
    assert ok, f"tspc_div2 does not toggle at the {s} ns its {corner} Liberty claims"


def _claiming_more(tmp_path):
    """A copy of the tt Liberty whose CLK max_transition is the next grid slew."""
    text = LIBS["tt"].read_text()
    lim = _limit(read_liberty(LIBS["tt"]))
    more = min(s for s in C.INDEX_SLEW_NS if s > lim)
    cell = text.index("cell (tspc_div2)")
    m = re.compile(r"max_transition : \S+;").search(text, text.index("pin (CLK)", cell))
    bad = text[:m.start()] + f"max_transition : {more:g};" + text[m.end():]
    path = tmp_path / "claims_more.lib"
    path.write_text(bad)
    return path, more


@pytest.mark.kit
@pytest.mark.damage(13, "Liberty of tspc_div2 claiming a clock slew it fails",
                    "re-simulation of the toggle at the claimed slew (every corner)")
def test_a_liberty_claiming_a_slew_it_fails_is_caught(built, tmp_path):
    path, more = _claiming_more(tmp_path)
    # the limit is the least over every corner characterised (ff included)
    for k in LIMIT_CORNERS:
        s, ok = T.slew_limit_check(path, CELL, C.CORNERS[k], built)
        assert s == more
        if not ok:
            return
    pytest.fail(f"tspc_div2 toggled at {more} ns at every corner: the limit is not the largest")


# -- CLK -> Q against fresh simulation -------------------------------------------------------
@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
def test_resimulated_clk_to_q_within_10_percent(corner, built):
    rows = T.toggle_resim_check(LIBS[corner], CELL, C.CORNERS[corner], built)
    assert {r[0] for r in rows} == {"Q", "QN"}
    bad = [r for r in rows if not r[-1]]
    assert not bad, bad


@pytest.mark.kit
@pytest.mark.damage(14, "Liberty of tspc_div2 with CLK->Q halved",
                    "off-grid re-simulation of CLK->Q")
def test_halved_clk_to_q_is_caught(built, tmp_path):
    lib = read_liberty(LIBS["tt"])
    t = lib.get_group("cell", "tspc_div2").get_group("pin", "Q").get_groups("timing")[0]
    for name in ("cell_rise", "cell_fall"):
        tab = t.get_group(name)
        tab.set_array("values", tab.get_array("values") / 2)
    damaged = tmp_path / "halved.lib"
    damaged.write_text(str(lib))
    rows = T.toggle_resim_check(damaged, CELL, C.CORNERS["tt"], built)
    failed = {(r[0], r[1]) for r in rows if not r[-1]}
    assert failed == {("Q", "cell_rise"), ("Q", "cell_fall")}, rows


# -- ngspice (extracted) against Icarus (lib/shtick_hv.v) ------------------------------------
# (high ns, low ns) per cycle, irregular: every phase long enough for QN (driven from Q)
# to reach a logic level at ss before the next sample, as the comparison is of logic values
CYCLES = [(2.0, 3.0), (1.5, 1.6), (4.0, 2.0), (1.5, 1.5), (3.0, 5.0), (1.7, 2.5),
          (1.6, 1.5), (6.0, 1.5), (1.5, 4.0), (1.5, 1.5)]
FIRST_LOW_NS = 3.0


def schedule(slew_ns):
    """CLK edges [(t50 ns, level)], samples [(t ns, label)]: just before every rising edge
    and just before every falling edge (the ramps' start minus 50 ps). Every phase is its
    CYCLES time plus the whole ramp, so that the clock reaches its level at any slew."""
    ramp = slew_ns * 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)
    t = FIRST_LOW_NS + ramp
    edges, samples = [], []
    for k, (hi, lo) in enumerate(CYCLES):
        hi, lo = hi + ramp, lo + ramp
        samples.append((t - ramp / 2 - 0.05, f"before rise {k}"))
        edges.append((t, 1))
        t += hi
        samples.append((t - ramp / 2 - 0.05, f"before fall {k}"))
        edges.append((t, 0))
        t += lo
    samples.append((t, "end"))
    return edges, samples, t, ramp


def spice_run(corner, slew_ns, build_dir, work):
    from shtick.characterise.netlist import netlist_file
    edges, samples, stop, ramp = schedule(slew_ns)
    work, env = C.ngspice_dir(work)
    netlist = netlist_file(build_dir, CELL, work / "cell.sp", source="pex")
    co = C.CORNERS[corner]
    v = co.vdd
    pwl = ["0 0"]
    lvl = 0
    for t, new in edges:
        pwl += [f"{t - ramp / 2:.4f}n {v * lvl:.4g}", f"{t + ramp / 2:.4f}n {v * new:.4g}"]
        lvl = new
    load = C.INDEX_LOAD_PF[C.CAP_POINT[1]]
    lines = deck_head("tspc_div2", co, netlist, CELL.pins, "tspc_div2") + [
        f"CLQ Q 0 {load}p", f"CLQN QN 0 {load}p", f"VCLK CLK 0 PWL({' '.join(pwl)})"]
    return ngspice_samples(work, env, lines, stop, [t for t, _ in samples], ["Q", "QN"], v)


def icarus_run(lib_v, slew_ns, first_state, work):
    """The same CLK sequence (edges at their 50 % times) on the Verilog model; its state
    starts as ngspice's did."""
    edges, samples, _, _ = schedule(slew_ns)
    events = sorted([(t, f"CLK = 1'b{x};") for t, x in edges]
                    + [(t, f'$display("%0d %b %b", {n}, Q, QN);')
                       for n, (t, _) in enumerate(samples)])
    body = delays(events)
    tb = ["`timescale 1ns/1ps", "module tb;", "  reg CLK;", "  wire Q, QN;",
          "  tspc_div2 dut (.Q(Q), .QN(QN), .CLK(CLK));", "  initial begin",
          "    CLK = 1'b0;", f"    dut.iq = 1'b{first_state};"] + body + \
         ["    $finish;", "  end", "endmodule", ""]
    return icarus_samples(lib_v, tb, work, 2, len(samples))


def _slews():
    """A mid-low grid slew and the Liberty's own limit (the tt file's; both files agree)."""
    return sorted({C.INDEX_SLEW_NS[2], _limit(read_liberty(LIBS["tt"]))})


def _compare(corner, lib_v, built, tmp_path):
    bad = []
    for s in _slews():
        spice = spice_run(corner, s, built, tmp_path / f"sp{s}")
        first = spice[0][0]
        assert first in (0, 1), f"Q not at a logic level before the first edge: {spice[0]}"
        ver = icarus_run(lib_v, s, first, tmp_path / f"iv{s}")
        _, samples, _, _ = schedule(s)
        bad += [(s, label, a, b) for (_, label), a, b in zip(samples, spice, ver) if a != b]
        # and the extracted cell itself toggles (the model is not compared with nothing)
        qs = [q for q, _ in spice[::2]]
        assert all(b == 1 - a for a, b in zip(qs, qs[1:])), (s, spice)
    return bad


@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_cell_and_verilog_model_agree(corner, built, tmp_path):
    bad = _compare(corner, LIB_DIR / "shtick_hv.v", built, tmp_path)
    assert not bad, bad


@pytest.mark.kit
@pytest.mark.damage(15, "Verilog model of tspc_div2 that holds instead of toggling",
                    "ngspice (extracted) against Icarus on the same clock sequence")
def test_a_model_that_does_not_toggle_is_caught(built, tmp_path):
    text = (LIB_DIR / "shtick_hv.v").read_text()
    start = text.index("module tspc_div2")
    end = text.index("endmodule", start)
    body, n = re.subn(r"iq <= \(~iq\);", "iq <= iq;", text[start:end])
    assert n == 1, "tspc_div2 model changed shape; update this damage case"
    bad_v = tmp_path / "bad.v"
    bad_v.write_text(text[:start] + body + text[end:])
    assert _compare("tt", bad_v, built, tmp_path)


# -- datasheet -------------------------------------------------------------------------------
def test_datasheet_states_the_limit():
    page = (ROOT / "docs" / "datasheet" / "tspc_div2.md").read_text()
    for k in CORNERS:
        lim = _limit(read_liberty(LIBS[k]))
        assert re.search(rf"max_transition on CLK is (\S+ ns \(.*?\), )*{lim:g} ns \({k}",
                         page), page
    assert "(!IQ)" in page and "QN = IQN" in page
