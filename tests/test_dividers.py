"""The TSPC dividers built by shtick (kit DRC + LVS, Magic/netgen) divide over a swept input
clock at tt and ss on their extracted netlists (the specification, Proof: "The dividers
divide correctly over a swept input clock"), and three 2/3 cells in a chain
divide by every modulus 8..15 (the numbers of reports/dividers.md, from the same code).
Both cells (tspc_div2 and the 2/3 cell tspc_div23) are built from cells/divider.cdl: the
kit DRC / LVS and netgen tests cover their real layouts, and the sweeps run on their
Magic-extracted netlists."""
import re
from pathlib import Path

import pytest

from shtick import cores
from shtick.characterise import divider as D
from shtick.characterise import divider_report as R
from shtick.characterise.corners import CORNERS
from shtick.extract import magic_lvs_many
from shtick.netlist.cdl import parse_cdl

pytestmark = pytest.mark.kit
ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cells" / "divider.cdl"
CELLS = [c.name for c in parse_cdl(CDL)]


@pytest.fixture(scope="module")
def built(library):
    """(build dir, {cell: report}, {"clean": ...}) of the divider cells in the session's
    fresh library build (conftest.py; cells/library.list lists cells/divider.cdl)."""
    reports = library["report"]["cells"]
    assert set(CELLS) <= set(reports)
    clean = all(reports[c]["drc_errors"] == {} and reports[c]["lvs_match"]
                and reports[c]["deck_errors"] == {} for c in CELLS)
    return library["dir"], {c: reports[c] for c in CELLS}, {"clean": clean}


@pytest.fixture(scope="module")
def sweeps(built):
    out, _, summary = built
    assert summary["clean"]
    res = R.run(out, out / "work" / "dividers", jobs=cores.jobs())
    return {(r["kind"], r["corner"]): r for r in res}


def test_built_cells_use_their_extracted_netlists(sweeps):
    assert {"tspc_div2", "tspc_div23"} <= set(CELLS)
    for (kind, corner), r in sweeps.items():
        assert r["netlist"] == "extracted", (kind, corner, r["netlist"])


def test_dividers_clean_in_kit_drc_and_lvs(built):
    _, reports, summary = built
    assert summary["clean"], reports
    for c in CELLS:
        assert reports[c]["drc_errors"] == {} and reports[c]["lvs_match"], reports[c]


def _pins_off_channel(plan, frame):
    """Signal pins whose Metal1 line is not centred on a channel track."""
    return [p["net"] for p in plan["pins"] if "track" in p and not (
        p["track"] in frame.tracks and (p["box"][1] + p["box"][3]) // 2 == frame.track_y[p["track"]])]


def test_div23_pins_stay_on_channel_tracks(built):
    """CLK and CLKOUT of the 2/3 cell run along the cell on the rows' bypass tracks; their
    pins must still be lines on channel tracks (damage: a pin moved onto a bypass track)."""
    import copy
    import json
    from shtick.plan.geometry import bypass_tracks
    from shtick.tech.frame import load_frame
    out, _, _ = built
    frame = load_frame()
    plan = json.loads((out / "tspc_div23.plan.json").read_text())
    assert _pins_off_channel(plan, frame) == []
    assert {p["net"] for p in plan["pins"] if "track" in p} == {"CLK", "P", "MODIN", "CLKOUT", "MODOUT"}
    bad = copy.deepcopy(plan)
    pin = next(p for p in bad["pins"] if p["net"] == "CLK")
    y = bypass_tracks(frame)["p"] * frame.m1_pitch
    half = (pin["box"][3] - pin["box"][1]) // 2
    pin["box"][1], pin["box"][3] = y - half, y + half
    assert _pins_off_channel(bad, frame) == ["CLK"]


def test_dividers_match_in_netgen(built):
    out, _, _ = built
    res = magic_lvs_many(out, CELLS, jobs=cores.jobs())
    assert all(r["match"] and not r["property_errors"] for r in res.values()), res


@pytest.mark.parametrize("kind", ["div2", "div23_p0", "div23_p1"])
def test_divides_over_a_range_and_fails_above_it(sweeps, kind):
    tt, ss = sweeps[(kind, "tt")], sweeps[(kind, "ss")]
    for r in (tt, ss):
        assert r["f_max_hz"] is not None, r          # divides at the bracket's low end
        assert r["fails_above"], r                   # and stops dividing above f_max
        assert r["f_min_hz"] < r["f_max_hz"]
    assert tt["f_max_hz"] > ss["f_max_hz"]           # the slow corner is slower


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_chain_divides_by_every_modulus(sweeps, corner):
    got = sweeps[("chain", corner)]["moduli"]
    assert {int(m): (x["ok"], x["ratio"]) for m, x in got.items()} == \
        {m: (True, float(m)) for m in range(8, 16)}


def test_chain_check_sees_a_cell_that_ignores_p(tmp_path):
    """Damage: a 2/3 cell whose swallow gate (the AOI21) reads MODIN where it should read P
    divides by the wrong modulus, and the chain check says so (schematic netlist, tt)."""
    text = CDL.read_text()
    bad, n = re.subn(r"^(MPG2 g )P ", r"\1MODIN ", text, flags=re.M)
    bad, m = re.subn(r"^(MNG2 da )P ", r"\1MODIN ", bad, flags=re.M)
    assert n == m == 1, "divider.cdl changed shape; update this damage case"
    (tmp_path / "bad.cdl").write_text(bad)
    net = D.netlist_for("tspc_div23", str(tmp_path / "bad.cdl"), None, tmp_path / "net")
    ok, ratio = D.chain_ratio(CORNERS["tt"], R.CHAIN_HZ, net, tmp_path / "sim", 8)
    assert not ok and ratio != 8.0
    good = D.netlist_for("tspc_div23", str(CDL), None, tmp_path / "net_good")
    assert D.chain_ratio(CORNERS["tt"], R.CHAIN_HZ, good, tmp_path / "sim_good", 8) == (True, 8.0)


@pytest.mark.parametrize("kind", ["div2", "div23_p0", "div23_p1"])
def test_f_min_is_leakage(sweeps, kind):
    """The lowest working frequency is set by leakage (or the cell still divides at the
    lowest frequency tried): at the frequency the search found failing, a dynamic node held
    for a half period lost its level (lost_levels, run by the report; a failure without one
    is reported as 'no lost level' and fails here)."""
    for corner in ("tt", "ss"):
        r = sweeps[(kind, corner)]
        assert r["f_min_limit"] in ("leakage", "lowest tried"), r
        if r["f_min_limit"] == "leakage":
            assert r["f_fail_hz"] < r["f_min_hz"] and r["lost_nodes"], r


@pytest.fixture(scope="module")
def div23_net(built):
    from shtick.characterise.divider_report import CDL_CELLS
    out, _, _ = built
    work = out / "work" / "dividers_fmin"
    net = D.netlist_for("tspc_div23", "pex", out, work / "net")
    return net, D.map_dynamic_nets(CDL_CELLS["tspc_div23"], net[0]), work


def test_div23_divides_at_100khz_with_edge_resolved_steps(div23_net):
    """At 100 kHz (tt, extracted, P=0) the 2/3 cell divides by 2 when ngspice steps finely
    after every CLK edge. (With the step capped at period/100 only, the race in the MODOUT
    flip-flop right after the edge sits at the edge of the solver's resolution: it failed on
    one machine and passed on another, which is why the bench resolves every edge.)"""
    net, _, work = div23_net
    assert D.div23_check(CORNERS["tt"], 1e5, net, work / "fine", 0)


def test_lost_levels_sees_a_decayed_node_and_only_then(div23_net, sweeps):
    """lost_levels, the proof behind 'leakage': at div23's reported failing frequency (ss,
    P=0; at tt it still divides at the lowest frequency tried) a dynamic node lost its
    level; ten times above f_min, where the cell divides, no node did (the same check, a
    working cell as its damaged input)."""
    net, nodes, work = div23_net
    r = sweeps[("div23_p0", "ss")]
    assert r["f_min_limit"] == "leakage", r
    bench = lambda c, pins: D.div23_bench(c, pins, 0)  # noqa: E731
    co = CORNERS["ss"]
    assert D.lost_levels(co, r["f_fail_hz"], net, work / "lost", bench, nodes, D.DIV23_PERIODS)
    assert D.lost_levels(co, 10 * r["f_min_hz"], net, work / "kept", bench, nodes,
                         D.DIV23_PERIODS) == []


def test_dynamic_nets_map_onto_the_extracted_netlist(div23_net, tmp_path):
    """map_dynamic_nets finds every *.DYNAMIC net among the extracted (Magic-named) nets, and
    refuses a netlist that is not the cell (damage: one device's gate moved to another net)."""
    net, nodes, _ = div23_net
    assert set(nodes) == {"s1a", "s2a", "qbA", "s1c", "s2c", "qbC"}
    assert len(set(nodes.values())) == len(nodes)
    from shtick.characterise.divider_report import CDL_CELLS
    text = Path(net[0]).read_text()
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.split() and l.split()[0][0] in "Xx")
    f = lines[i].split()
    f[2] = "MODIN" if f[2] != "MODIN" else "P"
    lines[i] = " ".join(f)
    (tmp_path / "bad.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        D.map_dynamic_nets(CDL_CELLS["tspc_div23"], tmp_path / "bad.spice")


def _after_edges(points):
    """Offset of the first clock point after the end of each edge (s)."""
    ends = [t for (t, v), (t0, v0) in zip(points[1:], points) if v != v0]
    times = [t for t, _ in points]
    return [times[times.index(t) + 1] - t for t in ends if times.index(t) + 1 < len(times)]


def test_clock_steps_finely_after_every_edge_at_any_frequency():
    """Every CLK edge is followed by a breakpoint EDGE_STEP_FIRST after it, at 1 GHz as at
    100 Hz (damage: the first offset tied to the period, as the old bench's step was)."""
    for f in (1e9, 1e5, 1e2):
        pts = D.clock_points(f, 3.3, 10)
        gaps = _after_edges(pts)
        assert len(gaps) >= 19 and max(gaps) <= D.EDGE_STEP_FIRST * 1.001, (f, max(gaps))
    bad = D.clock_points(1e5, 3.3, 10, first=1 / 1e5 / D.STEPS_PER_PERIOD)
    assert max(_after_edges(bad)) > D.EDGE_STEP_FIRST * 1.001
