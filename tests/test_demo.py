"""OpenROAD demonstrator on the row cells: `make -f demo/demo.mk demo` routes each
block with 0 DRVs, and the merged GDS is kit-DRC clean and kit-LVS matched; STA at tt/ss.
The flow runs fresh in every test session, on the session's library build; the results stay
in build/demo."""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from shtick import cores
from shtick.build import tap_pitch
from shtick.extract.pex import _cards
from shtick.tech.frame import load_frame
from shtick.verify.kit_drc import parse_lyrdb
from shtick.verify.kit_lvs import MATCH, run_lvs

pytestmark = pytest.mark.kit
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["row_block", "row_all", "zipper_adder4"]
CLOCKED = {"row_all", "zipper_adder4"}
DIVIDERS = {"row_all": 1, "zipper_adder4": 3}      # tspc_div23 instances (generated clocks)


OUT = None     # this session's own demo folder (the demo fixture sets it)


@pytest.fixture(scope="module")
def demo(library, tmp_path_factory):
    # a fresh flow (nothing kept from an earlier run), on the cells' GDS of the session's
    # library build (conftest.py) rather than a second plan of every cell;
    # -k: a block that fails one check still leaves its other results to be asserted
    global OUT
    OUT = tmp_path_factory.mktemp("demo")
    proc = subprocess.run(["make", "-k", f"-j{cores.jobs()}", "-f", "demo/demo.mk", "demo",
                           f"DEMO_FROM={library['dir']}", f"DEMO_DIR={OUT}"], cwd=ROOT,
                          capture_output=True, text=True)
    return proc


def result(block, kind):
    path = OUT / f"{block}.{kind}.json"
    assert path.exists(), f"{path} missing (demo flow failed before it)"
    return json.loads(path.read_text())


def test_make_demo_succeeds(demo):
    assert demo.returncode == 0, demo.stdout[-3000:] + demo.stderr[-3000:]


@pytest.mark.parametrize("block", BLOCKS)
def test_detailed_route_zero_drvs(demo, block):
    flow = result(block, "flow")
    assert flow["drvs"] == 0
    log = (OUT / f"{block}.log").read_text()
    assert re.search(r"^DEMO detailed_route_num_drvs 0$", log, re.M)
    assert (OUT / f"{block}.route.rpt").read_text().strip() == ""


@pytest.mark.parametrize("block", BLOCKS)
def test_tap_policy(demo, block):
    flow = result(block, "flow")
    limit = tap_pitch(load_frame()) / 1000
    assert flow["tap_pitch_um"] == pytest.approx(limit)
    assert 0 < flow["tap_worst_um"] <= limit


@pytest.mark.parametrize("block", BLOCKS)
def test_kit_drc_zero(demo, block):
    check = result(block, "check")
    # read the kit's own report again rather than trusting the summary
    reports = list((OUT / f"drc_{block}").glob("*_full.lyrdb"))
    assert len(reports) == 1
    errors, _ = parse_lyrdb(reports[0])
    assert errors == {} and check["drc_errors"] == {} and check["drc_ok"]


@pytest.mark.parametrize("block", BLOCKS)
def test_kit_lvs_match(demo, block):
    check = result(block, "check")
    assert check["lvs_match"]
    assert MATCH in Path(check["lvs_log"]).read_text(errors="replace")


def test_lvs_sees_a_wrong_netlist(demo, tmp_path):
    """The LVS input (cell texts removed, merge_gds.py) still catches a miswired block: the
    output inverter of row_all fed from n1 instead of n2 must not match."""
    cdl = (OUT / "row_all.lvs.cdl").read_text()
    bad, n = re.subn(r"^(Xc_inv_y \S+) n2 ", r"\1 n1 ", cdl, flags=re.M)
    assert n == 1, "row_all CDL changed shape; update this damage case"
    (tmp_path / "bad.cdl").write_text(bad)
    res = run_lvs(OUT / "lvs_gds" / "row_all.gds", tmp_path / "bad.cdl", "row_all", tmp_path / "lvs")
    assert not res["match"]


def library_cells():
    files = [l.strip() for l in (ROOT / "cells" / "library.list").read_text().splitlines()
             if l.strip() and not l.startswith("#")]
    return {c for f in files
            for c in re.findall(r"^\.SUBCKT (\S+)", (ROOT / "cells" / f).read_text(), re.M)}


def test_every_library_cell_in_row_all(demo):
    # write_cdl folds a long instance line onto '+' lines: read whole cards
    used = {c.split()[-1] for c in _cards(OUT / "row_all.cdl") if c[0] in "Xx"}
    missing = library_cells() - used
    assert not missing, missing


def simulate(netlist, tmp_path):
    """{'adder errors', 'divider errors', 'moduli', 'errors'} of tb_zipper_adder4.v, and its
    output."""
    exe = tmp_path / "sim"
    subprocess.run(["iverilog", "-o", str(exe), str(ROOT / "lib" / "shtick_hv.v"), str(netlist),
                    str(ROOT / "tests" / "cases" / "tb_zipper_adder4.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True).stdout
    got = {k: int(m.group(1)) for k in ("adder errors", "divider errors", "moduli", "errors")
           for m in [re.search(rf"^{k} (\d+)$", out, re.M)] if m}
    assert len(got) == 4, out
    return got, out


def test_routed_adder_adds_and_divides(demo, tmp_path):
    """Icarus with our Verilog models on OpenROAD's routed netlist: all 512 (a, b, cin) add,
    and the 2/3 divider chain programmed by the registered sum divides MCLK by 8 + sum[2:0],
    every modulus 8..15 reached."""
    got, out = simulate(OUT / "zipper_adder4.routed.v", tmp_path)
    assert got == {"adder errors": 0, "divider errors": 0, "moduli": 8, "errors": 0}, out
    assert out.count("bad") == 0


def damaged(tmp_path, pattern, repl):
    text = (OUT / "zipper_adder4.routed.v").read_text()
    bad, n = re.subn(pattern, repl, text, flags=re.S)
    assert n == 1, "routed netlist changed shape; update this damage case"
    (tmp_path / "bad.v").write_text(bad)
    return tmp_path / "bad.v"


def test_adder_simulation_sees_a_miswired_carry(demo, tmp_path):
    """The same bench fails on a routed netlist whose bit-1 complement carry takes the
    carry rail's input (a miswiring LVS of the block alone would not know is wrong)."""
    got, _ = simulate(damaged(tmp_path, r"(p_carry kb1 \([^;]*?\.CN\()cobk0\)", r"\1cok0)"),
                      tmp_path)
    assert got["adder errors"] > 0


def instance(name):
    """The routed netlist's instance NAME, as a regex over its connections (group 1)."""
    return rf"(tspc_div23 {name} \([^;]*?)"


def test_divider_simulation_sees_a_miswired_p_bit(demo, tmp_path):
    """The first divider cell programmed by sum[1] instead of sum[0]: the adder still adds,
    the divider does not divide by 8 + sum."""
    got, _ = simulate(damaged(tmp_path, instance("dv0") + r"\.P\(p0\)", r"\1.P(p1)"), tmp_path)
    assert got["adder errors"] == 0 and got["divider errors"] > 0 and got["errors"] > 0


def test_divider_simulation_sees_a_miswired_modin(demo, tmp_path):
    """The first divider cell's MODIN from the third cell's MODOUT (the second cell
    skipped in the modulus chain)."""
    got, _ = simulate(damaged(tmp_path, instance("dv0") + r"\.MODIN\(dm1\)", r"\1.MODIN(dm2)"),
                      tmp_path)
    assert got["adder errors"] == 0 and got["divider errors"] > 0 and got["errors"] > 0


@pytest.mark.parametrize("block", BLOCKS)
def test_sta_tt_faster_than_ss(demo, block):
    tt, ss = result(block, "sta_tt"), result(block, "sta_ss")
    if block in CLOCKED:
        # the shortest period meeting setup, found by bisection in demo/sta.tcl
        assert 0 < tt["period_ns"] < ss["period_ns"]
        for r in (tt, ss):
            # the shortest period: it meets setup and hold, and 5 ps less fails setup (then
            # the slack is ~0) or a clock pin's minimum pulse width
            assert r["worst_slack_ns"] >= 0 and r["worst_hold_slack_ns"] >= 0, r
            assert r["below_fails_setup"] or r["below_pulse_violations"] > 0, r
            if r["below_fails_setup"] and not r["below_pulse_violations"]:
                assert abs(r["worst_slack_ns"]) < 0.01, r
    else:
        assert 0 < tt["longest_path_ns"] < ss["longest_path_ns"] < tt["period_ns"]


@pytest.mark.parametrize("block", sorted(CLOCKED))
def test_sta_pulse_widths_and_generated_clocks(demo, block):
    """Every tspc_div23's CLKOUT is a generated clock; at the reported period no minimum
    pulse width is violated."""
    for c in ("tt", "ss"):
        s = result(block, f"sta_{c}")
        assert s["dividers"] == DIVIDERS[block] and s["clocks"] == 1 + DIVIDERS[block]
        assert s["pulse_width_violations"] == 0


def sta_run(tmp_path, lib, corner="tt"):
    env = dict(os.environ, DEMO_LIB=str(lib), DEMO_VERILOG=str(OUT / "zipper_adder4.routed.v"),
               DEMO_TOP="zipper_adder4", DEMO_CLOCK="mclk", DEMO_GENCLK="tspc_div23 CLK CLKOUT",
               DEMO_CORNER=corner, DEMO_OUT=str(tmp_path))
    p = subprocess.run(["sta", "-exit", "-no_init", str(ROOT / "demo" / "sta.tcl")], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return json.loads((tmp_path / f"zipper_adder4.sta_{corner}.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_divider_chain_timed_through_generated_clocks(demo, corner):
    """The chain's own period: its MODOUT -> MODIN paths are timed between generated clocks
    whose clock paths run through the previous cell's CLK -> CLKOUT arc."""
    s = result("zipper_adder4", f"sta_{corner}")
    assert 0 < s["div_period_ns"] <= s["period_ns"]
    rpt = (OUT / f"zipper_adder4.sta_{corner}.div.rpt").read_text()
    for n in ("dv0", "dv1"):
        assert re.search(rf"Endpoint: {n} \(rising edge-triggered", rpt) or f"{n}/MODIN" in rpt, rpt
    # dv1's clock comes through dv0's CLK -> CLKOUT arc
    assert re.search(r"\^ dv0/CLKOUT \(tspc_div23\)", rpt), rpt
    assert "gen_dv0" in rpt and "gen_dv1" in rpt
    assert "VIOLATED" not in rpt
    tt, ss = result("zipper_adder4", "sta_tt"), result("zipper_adder4", "sta_ss")
    assert tt["div_period_ns"] < ss["div_period_ns"]


@pytest.mark.damage(22, "Liberty of tspc_div23 with MODIN setup 5 ns longer",
                     "OpenSTA period of the demo's divider chain (generated clocks)")
def test_divider_period_follows_the_divider_liberty(demo, tmp_path):
    """Damage: a Liberty whose tspc_div23 MODIN setup is 5 ns longer; the divider's period
    must grow by it (it is the divider's checks, not the adder's, that set it)."""
    from shtick.characterise.checks import read_liberty
    lib = read_liberty(ROOT / "lib" / "shtick_hv_tt_3p30V_25C.lib")
    n = 0
    for t in lib.get_group("cell", "tspc_div23").get_group("pin", "MODIN").get_groups("timing"):
        if str(t["timing_type"]).strip('"') == "setup_rising":
            for name in ("rise_constraint", "fall_constraint"):
                tab = t.get_group(name)
                tab.set_array("values", tab.get_array("values") + 5.0)
                n += 1
    assert n, "Liberty changed shape; update this damage case"
    (tmp_path / "bad.lib").write_text(str(lib))
    good = result("zipper_adder4", "sta_tt")
    bad = sta_run(tmp_path, tmp_path / "bad.lib")
    assert bad["div_period_ns"] > good["div_period_ns"] + 2.0


@pytest.mark.parametrize("block", sorted(CLOCKED))
def test_hold_met_at_ff(demo, block):
    """At the fast, cold corner (ff 3.6 V -40 C) every hold check is met and the shortest
    period is below tt's: the corner where short paths race."""
    ff, tt = result(block, "sta_ff"), result(block, "sta_tt")
    assert ff["worst_hold_slack_ns"] >= 0 and ff["worst_slack_ns"] >= 0, ff
    assert 0 < ff["period_ns"] < tt["period_ns"]


@pytest.mark.damage(23, "ff Liberty of tspc_dff with D hold 2 ns longer",
                    "OpenSTA hold slack of the demo's adder registers at ff")
def test_ff_hold_check_sees_a_longer_hold(demo, tmp_path):
    from shtick.characterise.checks import read_liberty
    lib = read_liberty(ROOT / "lib" / "shtick_hv_ff_3p60V_m40C.lib")
    n = 0
    for t in lib.get_group("cell", "tspc_dff").get_group("pin", "D").get_groups("timing"):
        if str(t["timing_type"]).strip('"') == "hold_rising":
            for name in ("rise_constraint", "fall_constraint"):
                tab = t.get_group(name)
                tab.set_array("values", tab.get_array("values") + 2.0)
                n += 1
    assert n, "Liberty changed shape; update this damage case"
    (tmp_path / "bad.lib").write_text(str(lib))
    assert result("zipper_adder4", "sta_ff")["worst_hold_slack_ns"] >= 0
    bad = sta_run(tmp_path, tmp_path / "bad.lib", "ff")
    assert bad["worst_hold_slack_ns"] < 0, bad
