"""Metal2 where Metal1 runs out, the plan's last family for nets that cross in the channel
in every column order: a diffusion of a net that is neither a pin nor dynamic may reach its
line by Metal2 on a Metal2 track (a stub), and a net that is not dynamic may leave the Metal1
tracks on a Metal2 trunk (a pin keeping a short line on a channel track for its window). Only
that family ever offers them; a pin's access tracks stay free of every Metal2, up or down; a
dynamic node never gets any; the relaxation that judges an order offers them too; and every
Metal2 drawn is an obstruction in the LEF."""
import json
import os
from pathlib import Path

import pytest

from shtick import cores
from shtick.build import read_cells
from shtick.plan import route
from shtick.plan.density import channel_demand
from shtick.plan.geometry import layout_columns
from shtick.placement.columns import candidates
from shtick.tech.frame import load_frame
from shtick.topology.euler import fingers
from shtick.topology.fold import check_fold, fold
from shtick.views.lef import write_lef
from shtick.views.lef_check import check_lef

ROOT = Path(__file__).resolve().parents[1]
GENERIC = ROOT / "tests" / "cases" / "generic.cdl"
CORPUS = ROOT / "tests" / "cases" / "corpus"


@pytest.fixture(scope="module")
def frame():
    return load_frame()


def first_layout(frame, cell, metal2):
    fs = fingers(cell, frame)
    cols, pb, nb = candidates([f for f in fs if f.kind == "p"], [f for f in fs if f.kind == "n"])[0]
    lay = layout_columns(frame, cols, pb, nb, cell)
    lay.metal2 = metal2
    return lay


def options(frame, cell, lay):
    terms = {}
    for t in lay.terminals:
        terms.setdefault(t.net, []).append(t)
    pins = {p for p in cell.pins if p not in ("VDD", "VSS")}
    return {net: route.route_options(frame, lay, cell, net, ts, net in pins, 2)
            for net, ts in terms.items()}


def m2(opt):
    return [s for s in opt["shapes"] if s.layer == "Metal2"]


def area(shapes):
    """The area of a union of rectangles no two of which overlap but the first with the
    others (a trunk and its drops)."""
    def size(b):
        return max(0, b[2] - b[0]) * max(0, b[3] - b[1])
    t = shapes[0].box
    return sum(size(s.box) for s in shapes) - sum(
        size((max(t[0], s.box[0]), max(t[1], s.box[1]), min(t[2], s.box[2]), min(t[3], s.box[3])))
        for s in shapes[1:])


def lifted_nets(opts):
    return {net for net, os_ in opts.items() if any(m2(o) for o in os_)}


def test_a_dynamic_node_never_gets_a_metal2_stub(frame):
    cell = next(c for c in read_cells(GENERIC, frame) if c.name == "g_domino_and2")
    opts = options(frame, cell, first_layout(frame, cell, True))
    assert "dn" in cell.dynamic and "dn" not in cell.pins
    assert len([t for t in first_layout(frame, cell, True).terminals
                if t.net == "dn" and t.kind == "diff"]) >= 2
    assert "dn" not in lifted_nets(opts)


def test_metal2_lies_on_tracks_and_every_pin_keeps_a_way_out(frame):
    """c_mux2_tg_x1 in its Metal2 family: every net but a dynamic one is offered Metal2
    (a pin by a trunk only). A stub or a trunk's drop runs on a Metal2 track, a trunk at the
    height of a Metal1 track, each Metal2's width wide and of its minimum area; a pin's window
    keeps its access tracks free from its line up to the cell's top or down to its bottom,
    of its own trunk too (kept judged, never drawn)."""
    cell = read_cells(CORPUS / "c_mux2_tg_x1.cdl", frame)[0]
    opts = options(frame, cell, first_layout(frame, cell, True))
    assert lifted_nets(opts) == set(opts) - set(cell.dynamic) - {"VDD", "VSS"}
    r = frame.r
    trunks = keeps = 0
    for net, os_ in opts.items():
        for o in os_:
            flat = m2(o)[:1] if "trunk" in o else []     # a trunk comes before its drops
            for s in m2(o):
                if s in flat:
                    assert s.box[3] - s.box[1] == r["Mn_a"]
                    assert (s.box[1] + s.box[3]) // 2 == o["trunk"]
                    assert o["trunk"] % frame.m1_pitch == 0, (net, s.box)
                    # the trunk and its drops (on distinct tracks): one shape's area
                    assert area(m2(o)) >= r["M2_d"] * 1000, (net, [d.box for d in m2(o)])
                    continue
                x = (s.box[0] + s.box[2]) // 2
                assert (x - frame.site // 2) % frame.m2_pitch == 0, (net, s.box)
                assert s.box[2] - s.box[0] == r["Mn_a"]
                if not flat:        # a stub stands alone: its own minimum area
                    assert (s.box[3] - s.box[1]) * r["Mn_a"] >= r["M2_d"] * 1000
            trunks += bool(flat)
            if o["window"]:
                kept = [s for s in o["shapes"] if s.layer in route.KEEP]
                y = frame.track_y[o["track"]]
                assert kept and all((s.box[3] == frame.height or s.box[1] == 0)
                                    and s.box[1] < y < s.box[3] for s in kept)
                keeps += 1
                if m2(o):
                    assert not route._clash_matrix(*route._boxes(kept), *route._boxes(m2(o)), r).any()
    assert trunks and keeps
    pins = [p for p in cell.pins if p not in ("VDD", "VSS")]
    assert all(any(m2(o) and o["window"] for o in opts[p]) for p in pins)


def test_no_metal2_outside_its_family(frame):
    cell = next(c for c in read_cells(GENERIC, frame) if c.name == "g_domino_and2")
    opts = options(frame, cell, first_layout(frame, cell, False))
    assert not any(m2(o) or any(s.layer in route.KEEP for s in o["shapes"])
                   for os_ in opts.values() for o in os_)


def test_the_relaxation_judges_an_order_with_its_metal2_stubs(frame):
    """c_mux2_tg_x1's transmission gates cross S and sn: no order routes on Metal1 alone
    (the relaxation proves it), and the same order is no longer refused once Metal2 stubs
    are offered; channel density never refuses what the stubs may route."""
    cell = read_cells(CORPUS / "c_mux2_tg_x1.cdl", frame)[0]
    plain, lifted = first_layout(frame, cell, False), first_layout(frame, cell, True)
    lifted.compact = plain.compact = True
    assert route.relaxed_infeasible(frame, plain, cell)
    assert not route.relaxed_infeasible(frame, lifted, cell)
    assert channel_demand(frame, lifted, cell).short == 0


def test_the_static_xor_and_the_mirror_carry_route_on_metal2_trunks(corpus):
    """The 12-T static XOR2 with its own input inverters and the mirror adder's carry stage,
    whose nets cross in the channel in every column order, build clean on Metal2 trunks:
    each trunk net has a horizontal Metal2 line at a Metal1 track's height; a pin on a trunk
    keeps its Metal1 pin on a channel track, and no dynamic node has Metal2."""
    from shtick.reports import corpus as report
    frame = load_frame()
    verdicts = {r["cell"]: r["verdict"] for r in report.rows(corpus, CORPUS / "corpus.list")}
    cells = {c.name: c for c in read_cells(CORPUS / "corpus.list", frame)}
    pins_on_trunks = set()
    for name in ("c_xor2_cmos_x1", "c_fa_carry_mirror_x1"):
        assert verdicts[name] == "clean", name
        plan = json.loads((corpus / f"{name}.plan.json").read_text())
        assert plan["metal2"] and plan["trunks"], name
        for net in plan["trunks"]:
            assert net not in cells[name].dynamic
            flat = [s for s in plan["shapes"] if s[0] == "Metal2" and s[5] == net
                    and s[4] - s[2] == frame.r["Mn_a"] and (s[2] + s[4]) // 2 % frame.m1_pitch == 0]
            assert flat, (name, net)
        for pin in plan["pins"]:
            if pin["net"] in plan["trunks"]:
                assert pin["track"] in frame.tracks
                pins_on_trunks.add((name, pin["net"]))
    assert pins_on_trunks


@pytest.mark.damage(30, "a cell's Metal2 left out of the LEF's obstructions", "LEF check (OBS against the GDS)")
def test_lef_obstructs_every_drawn_metal2(corpus, tmp_path):
    """Every corpus cell drawn with Metal2: the LEF written from its plan obstructs that
    Metal2 and its Via1 and agrees with the GDS; a copy of the LEF without its Metal2
    obstruction is caught, naming the layer."""
    frame = load_frame()
    lifted = [json.loads(p.read_text()) for p in sorted(corpus.glob("*.plan.json"))]
    lifted = [p for p in lifted if p.get("metal2")]
    assert {"c_mux2_tg_x1", "c_xor2_tg_x1"} <= {p["cell"] for p in lifted}
    cells = {c.name: c for c in read_cells(CORPUS / "corpus.list", frame)}
    for p in lifted:
        cell = cells[p["cell"]]
        assert not {s[5] for s in p["shapes"] if s[0] in ("Metal2", "Via1")} & set(cell.dynamic)
        lef = tmp_path / f"{cell.name}.lef"
        lef.write_text(write_lef({cell.name: p}, [cell], frame))
        assert "LAYER Metal2 ;" in lef.read_text()
        assert check_lef(lef, corpus / f"{cell.name}.gds", [cell]) == []
    cell = cells[lifted[0]["cell"]]
    text = (tmp_path / f"{cell.name}.lef").read_text()
    lines = text.splitlines()
    at = lines.index("    LAYER Metal2 ;")
    end = next(i for i in range(at + 1, len(lines)) if not lines[i].startswith("      RECT"))
    damaged = tmp_path / "damaged.lef"
    damaged.write_text("\n".join(lines[:at] + lines[end:]) + "\n")
    problems = check_lef(damaged, corpus / f"{cell.name}.gds", [cell])
    assert any("drawn Metal2 not in the LEF's OBS" in s for s in problems), problems


@pytest.mark.kit
def test_a_block_routes_around_metal2_cells(corpus, clean_library, tmp_path):
    """OpenROAD places and routes a block of corpus cells drawn with Metal2 (transmission-
    gate and AOI muxes and XORs, a mirror adder's carry with pins on Metal2 trunks) among
    library buffers, on the demonstrator's flow: 0
    violations after detailed routing, and the merged GDS is kit-DRC clean and kit-LVS
    matched against the cells' own netlists."""
    import subprocess
    import sys

    frame = load_frame()
    names = ["c_mux2_tg_x1", "c_mux2_aoi_x1", "c_xor2_tg_x1", "c_xor2_aoi_x1", "c_fa_carry_mirror_x1"]
    cells = {c.name: c for c in read_cells(CORPUS / "corpus.list", frame)}
    plans = {n: json.loads((corpus / f"{n}.plan.json").read_text()) for n in names}
    assert all(p["metal2"] for p in plans.values())
    lef = tmp_path / "metal2_cells.lef"
    lef.write_text(write_lef(plans, [cells[n] for n in names], frame))
    lib_cdls = [ROOT / "cells" / l.split("#")[0].strip()
                for l in (ROOT / "cells" / "library.list").read_text().splitlines()
                if l.split("#")[0].strip()]
    # a cell laid out as folded copies of its stacks is compared with its folded schematic,
    # as the build's LVS compares it (check_fold proves it equal to the designer's)
    refs = []
    for n in names:
        if plans[n].get("folded"):
            folded = fold(cells[n], frame)
            check_fold(folded, cells[n])
            refs.append(folded.text)
        else:
            refs.append((CORPUS / f"{n}.cdl").read_text())
    cdl = tmp_path / "cells.cdl"
    cdl.write_text("".join(p.read_text() + "\n" for p in lib_cdls) + "".join(t + "\n" for t in refs))
    env = dict(os.environ, DEMO_TOP="metal2_block", DEMO_VERILOG=str(ROOT / "tests" / "cases" / "metal2_block.v"),
               DEMO_CDL=str(cdl), DEMO_OUT=str(tmp_path), DEMO_PY=sys.executable, DEMO_LEF=str(lef))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(cores.jobs()),
                          str(ROOT / "demo" / "flow.tcl")], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-2000:]
    flow = json.loads((tmp_path / "metal2_block.flow.json").read_text())
    assert flow["drvs"] == 0, flow
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    gds = [str(p) for p in sorted(Path(clean_library).glob("*.gds"))] \
        + [str(corpus / f"{n}.gds") for n in names]
    merge = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "demo" / "merge_gds.py"),
         "-rd", f"def={tmp_path / 'metal2_block.def'}", "-rd", "top=metal2_block",
         "-rd", f"out={tmp_path / 'metal2_block.gds'}",
         "-rd", f"lvs_out={tmp_path / 'lvs_gds' / 'metal2_block.gds'}",
         "-rd", "gds=" + " ".join(gds),
         "-rd", f"map={kit / 'libs.tech' / 'klayout' / 'tech' / 'sg13g2.map'}",
         "-rd", f"lefs={kit / 'libs.ref' / 'sg13g2_stdcell' / 'lef' / 'sg13g2_tech.lef'} "
                f"{ROOT / 'lib' / 'shtick_hv.lef'} {lef}"],
        cwd=ROOT, capture_output=True, text=True)
    assert merge.returncode == 0, merge.stdout[-2000:] + merge.stderr[-2000:]
    check = subprocess.run([sys.executable, str(ROOT / "demo" / "check.py"),
                            str(tmp_path / "metal2_block"), str(cdl)],
                           cwd=ROOT, capture_output=True, text=True)
    res = json.loads((tmp_path / "metal2_block.check.json").read_text())
    assert res["drc_ok"] and res["drc_errors"] == {} and res["lvs_match"], \
        (res["drc_errors"], res["lvs_summary"], check.stdout[-1500:])
