"""Metal2 stubs, the plan's last resort where nets cross in the channel in every column
order: a diffusion of a net that is neither a pin nor dynamic may reach its line by Metal2
on a Metal2 track, over other nets' Metal1. Only that family ever offers them; a pin's
access tracks stay free of them; a dynamic node never gets one; the relaxation that judges
an order offers them too; and every Metal2 drawn is an obstruction in the LEF."""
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


def lifted_nets(opts):
    return {net for net, os_ in opts.items() if any(m2(o) for o in os_)}


def test_a_dynamic_node_never_gets_a_metal2_stub(frame):
    cell = next(c for c in read_cells(GENERIC, frame) if c.name == "g_domino_and2")
    opts = options(frame, cell, first_layout(frame, cell, True))
    assert "dn" in cell.dynamic and "dn" not in cell.pins
    assert len([t for t in first_layout(frame, cell, True).terminals
                if t.net == "dn" and t.kind == "diff"]) >= 2
    assert "dn" not in lifted_nets(opts)


def test_only_internal_static_nets_get_metal2_stubs(frame):
    cell = read_cells(CORPUS / "c_mux2_tg_x1.cdl", frame)[0]
    opts = options(frame, cell, first_layout(frame, cell, True))
    lifted = lifted_nets(opts)
    assert lifted == {"sn", "a0n", "a1n", "z"} - set(cell.pins)
    for net in lifted:
        for o in opts[net]:
            for s in m2(o):
                x = (s.box[0] + s.box[2]) // 2
                assert (x - frame.site // 2) % frame.m2_pitch == 0, (net, s.box)
                assert s.box[2] - s.box[0] == frame.r["Mn_a"]
                assert (s.box[3] - s.box[1]) * frame.r["Mn_a"] >= frame.r["M2_d"] * 1000
    # pins with a window keep their Metal2 access tracks: never drawn, always judged
    keeps = [s for net in opts if net in cell.pins for o in opts[net] if o["window"]
             for s in o["shapes"] if s.layer in route.KEEP]
    assert keeps and all(s.box[1] == 0 and s.box[3] == frame.height for s in keeps)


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
        assert not {s[5] for s in p["shapes"] if s[0] in ("Metal2", "Via1")} \
            & (set(cell.pins) | set(cell.dynamic))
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
    gate and AOI muxes and XORs) among library buffers, on the demonstrator's flow: 0
    violations after detailed routing, and the merged GDS is kit-DRC clean and kit-LVS
    matched against the cells' own netlists."""
    import subprocess
    import sys

    frame = load_frame()
    names = ["c_mux2_tg_x1", "c_mux2_aoi_x1", "c_xor2_tg_x1", "c_xor2_aoi_x1"]
    cells = {c.name: c for c in read_cells(CORPUS / "corpus.list", frame)}
    plans = {n: json.loads((corpus / f"{n}.plan.json").read_text()) for n in names}
    assert all(p["metal2"] for p in plans.values())
    lef = tmp_path / "metal2_cells.lef"
    lef.write_text(write_lef(plans, [cells[n] for n in names], frame))
    lib_cdls = [ROOT / "cells" / l.split("#")[0].strip()
                for l in (ROOT / "cells" / "library.list").read_text().splitlines()
                if l.split("#")[0].strip()]
    cdl = tmp_path / "cells.cdl"
    cdl.write_text("".join(p.read_text() + "\n" for p in lib_cdls + [CORPUS / f"{n}.cdl" for n in names]))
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
