"""The foundation end to end: the row cells built from their CDL are clean in the kit's
DRC and LVS, between taps and in an abutment array of both row orientations; damage is
caught; identical netlists give identical GDS; bad input gives a clear error and no output."""
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import damaged
from shtick.build import build, read_cells, plan_all
from shtick.netlist.cdl import parse_cdl
from shtick.tech.frame import load_frame
from shtick.verify.deck import deck_checked, run_deck

ROOT = Path(__file__).resolve().parents[1]
ROW_CELLS = {"inv_x1", "inv_x2", "inv_x4", "buf_x2", "buf_x4", "tiehi", "tielo", "tap", "fill_x1", "fill_x2",
             "fill_x4", "decap_x4"}


def shtick(*args):
    return subprocess.run([sys.executable, "-m", "shtick.cli", *args], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.kit
def test_library_cells_clean(library):
    """`shtick build cells/library.list` (the session's one build, conftest.py): every
    cell, the row cells among them, DRC and LVS clean between taps and in the array."""
    p, b = library["proc"], library["report"]
    assert p.returncode == 0, p.stdout + p.stderr
    assert ROW_CELLS <= set(b["cells"])
    for name, r in b["cells"].items():
        assert r["drc_errors"] == {}, (name, r["drc_errors"])
        assert r["lvs_match"] is True, (name, r.get("lvs_summary"))
    assert b["summary"]["array_drc_errors"] == {}


@pytest.mark.kit
def test_reports_written(library):
    out = library["dir"]
    for name in library["report"]["cells"]:
        rep = json.loads((out / f"{name}.report.json").read_text())
        assert {"cell", "width_um", "height_um", "area_um2", "drc_errors", "lvs_match"} <= set(rep)
        assert (out / f"{name}.gds").stat().st_size > 0
        plan = json.loads((out / f"{name}.plan.json").read_text())
        assert plan["width_nm"] % plan["site_nm"] == 0
        assert abs(rep["area_um2"] - rep["width_um"] * rep["height_um"]) < 1e-6


def test_fill_widths():
    frame = load_frame()
    cells = {c.name: c for c in read_cells("cells/row.cdl", frame)}
    plans, _ = plan_all([cells[n] for n in ("fill_x1", "fill_x2", "fill_x4")], frame)
    assert [plans[n]["width_nm"] // frame.site for n in ("fill_x1", "fill_x2", "fill_x4")] == [1, 2, 4]


def test_pins_on_tracks():
    """Every signal pin's box is centred on one of the template's channel tracks (gate
    straightness: test_every_gate_of_every_library_cell_is_straight)."""
    frame = load_frame()
    cells = read_cells("cells/row.cdl", frame)
    plans, _ = plan_all(cells, frame)
    for name, p in plans.items():
        for pin in p["pins"]:
            if "track" in pin:
                y = frame.track_y[pin["track"]]
                assert pin["track"] in frame.tracks and (pin["box"][1] + pin["box"][3]) // 2 == y


def _fingers(plan):
    """The gates a plan draws: one per device finger (each column side holding a device)."""
    return sum(1 for col in plan["columns"] for side in ("n", "p") if col.get(side))


@pytest.mark.kit
def test_every_gate_of_every_library_cell_is_straight(clean_library, library):
    """Our deck's bent_gates check, as the session's build ran it on every library cell
    (shtick/verify/deck.rb, one implementation: every merged GatPoly-over-Activ polygon must
    be a plain rectangle), reported per cell in build.json: no bent gate, and the deck saw
    every gate the cell's plan draws (deck_checked.gates = one per device finger), so "no bent
    gate" is not "no gate seen".

    The gate, not every GatPoly polygon, must be straight: outside the Activ a GatPoly
    polygon legitimately joins the fingers of a gate net (the comb of a multi-finger
    device, a poly bar, a long gate's strip): 15 of the 27 library cells have a
    non-rectangular GatPoly polygon (inv_x2, buf_x2, decap_x4, p_and2, tspc_dff, ...) while
    every one of their gates is a rectangle."""
    cells = library["report"]["cells"]
    cdl = {c.name: c for c in parse_cdl(ROOT / "cells" / "library.list")}
    assert set(cells) == set(cdl)
    for name, r in cells.items():
        assert "bent_gates" not in r["deck_errors"], (name, r["deck_errors"])
        plan = json.loads((clean_library / f"{name}.plan.json").read_text())
        assert r["deck_checked"]["gates"] == _fingers(plan), (name, r["deck_checked"])
        # a cell with devices has gates to check; a tap or fill none
        assert (r["deck_checked"]["gates"] > 0) == bool(cdl[name].devices), name


def _bend(kind, gate, act, frame):
    """The polygon replacing a straight gate `gate` (kdb.Box) crossing the Activ box `act`:
    'L' adds a foot over the Activ sticking out of the gate's side by half the kit's Cnt.f
    (so it touches no contact: the damage is the bend alone); 'jog' moves the gate's part
    below the Activ's middle sideways by one grid step."""
    grid = frame.grid
    if kind == "L":
        reach = frame.r["Cnt_f"] // 2 // grid * grid
        parts = [gate, kdb.Box(gate.right, act.bottom, gate.right + reach,
                               act.bottom + gate.width())]
    else:
        mid = act.center().y // grid * grid
        parts = [kdb.Box(gate.left + grid, gate.bottom, gate.right + grid, mid),
                 kdb.Box(gate.left, mid, gate.right, gate.top)]
    poly = kdb.Region(parts).merged()
    assert poly.count() == 1 and not next(iter(poly.each())).is_box()
    return next(iter(poly.each()))


@pytest.mark.kit
@pytest.mark.parametrize("kind", [
    pytest.param("L", marks=pytest.mark.damage(
        26, "inv_x1's gate (session build) replaced by an L-shaped GatPoly polygon",
        'our deck (bent_gates), as the build runs it')),
    pytest.param("jog", marks=pytest.mark.damage(
        '26a', "inv_x1's gate (session build) bent: a one-grid-step jog over the Activ",
        'our deck (bent_gates), as the build runs it')),
])
def test_bent_gatpoly_in_a_built_cell_is_caught(clean_library, tmp_path, kind):
    """The built inv_x1 (one straight GatPoly over its NMOS and PMOS Activ) through the
    build's deck call (run_deck) passes; with its GatPoly replaced by a bent polygon the same
    call reports bent_gates."""
    frame = load_frame()
    cell = next(c for c in read_cells(ROOT / "cells" / "library.list", frame)
                if c.name == "inv_x1")
    built = clean_library / "inv_x1.gds"
    clean = run_deck(built, cell, frame, tmp_path / "clean")
    assert all(v == [] for v in clean.values()), clean
    assert deck_checked(tmp_path / "clean", "inv_x1")["gates"] == 2

    ly = kdb.Layout()
    ly.read(str(built))
    top = ly.cell("inv_x1")
    gp = top.shapes(ly.find_layer(*frame.rules.layer("GatPoly")))
    (gate,) = [s.bbox() for s in gp.each()]
    nact = min((p.bbox() for p in kdb.Region(top.shapes(ly.find_layer(
        *frame.rules.layer("Activ")))).merged().each()), key=lambda b: b.bottom)
    assert gate.left > nact.left and gate.right < nact.right and gate.bottom < nact.bottom
    gp.clear()
    gp.insert(_bend(kind, gate, nact, frame))
    damaged = tmp_path / "inv_x1.gds"
    ly.write(str(damaged))
    res = run_deck(damaged, cell, frame, tmp_path / "bent")
    assert res["bent_gates"], res
    assert {k for k, v in res.items() if v} == {"bent_gates"}, res


def test_identical_netlists_give_identical_gds(tmp_path):
    for d in ("a", "b"):
        p = shtick("build", "cells/row.cdl", "--out", str(tmp_path / d), "--no-verify")
        assert p.returncode == 0, p.stderr
    for gds in sorted((tmp_path / "a").glob("*.gds")):
        assert gds.read_bytes() == (tmp_path / "b" / gds.name).read_bytes(), gds.name


@pytest.mark.parametrize("case,words", [
    ("bad_unknown_device.cdl", ["bad_inv", ":9", "sg13_lv_nmos"]),
    ("bad_gate_on_rail.cdl", ["rail_gate", "VDD", "tie cell"]),
])
def test_bad_input_clear_error_nothing_written(tmp_path, case, words):
    out = tmp_path / "out"
    p = shtick("build", f"tests/cases/{case}", "--out", str(out))
    assert p.returncode == 2
    for w in words:
        assert w in p.stderr, (w, p.stderr)
    assert not out.exists() or not any(out.iterdir())


LEN_CDL = """* one gate length shtick refuses
.SUBCKT len_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l={ln}
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l={lp}
.ENDS
"""


@pytest.mark.parametrize("ln,lp,words", [
    ("1.463u", "0.45u", ["len_inv", ":4", "MN0", "rule grid", "0.005u"]),
    ("2.5u", "0.45u", ["len_inv", ":4", "MN0", "rule devices.l_max", "2.0u"]),
    ("0.45u", "0.4u", ["len_inv", ":5", "MP0", "rule devices.l (template)", "0.45u"]),
    ("0.4u", "0.45u", ["len_inv", ":4", "MN0", "Gat.a3", "kit minimum 0.45u"]),
])
def test_bad_gate_length_refused(tmp_path, ln, lp, words):
    """A device's gate is the row's length or a longer one up to the template's l_max, on
    the grid; anything else is refused naming cell, line and rule, and nothing is written.
    The good lengths around each bad one build."""
    cdl = tmp_path / "len.cdl"
    cdl.write_text(LEN_CDL.format(ln=ln, lp=lp))
    out = tmp_path / "out"
    p = shtick("build", str(cdl), "--out", str(out), "--no-verify")
    assert p.returncode == 2, p.stdout + p.stderr
    for w in words:
        assert w in p.stderr, (w, p.stderr)
    assert not out.exists() or not any(out.iterdir())
    frame = load_frame()
    good = tmp_path / "good.cdl"
    good.write_text(LEN_CDL.format(ln=f"{frame.l_max / 1000}u", lp=f"{frame.l_max / 1000}u"))
    assert shtick("build", str(good), "--out", str(tmp_path / "g"), "--no-verify").returncode == 0


@damaged.case("inv_x1: a Metal1 shape just under M1.b from its pin")
def _metal1_gap(frame, library_dir):
    cell, plan = damaged.built(library_dir, "cells/row.cdl", "inv_x1", frame)
    gap = frame.r["M1_b"] - 2 * frame.grid        # just below the kit's M1.b
    pin = next(p for p in plan["pins"] if p["net"] == "Y")
    x1, y1, x2, y2 = pin["box"]
    plan["shapes"].append(["Metal1", x1, y2 + gap, x2, y2 + gap + frame.r["M1_a"], ""])
    return cell, plan, {}


@damaged.case("inv_x1: the CDL's NMOS W changed, the layout true")
def _cdl_width(frame, library_dir):
    cell, plan = damaged.built(library_dir, "cells/row.cdl", "inv_x1", frame)
    assert "w=0.74u" in cell.text
    return dataclasses.replace(cell, text=cell.text.replace("w=0.74u", "w=0.84u")), plan, {}


@damaged.case("fill_x2: its VDD rail cut")
def _fill_rail_cut(frame, library_dir):
    cell, plan = damaged.built(library_dir, "cells/row.cdl", "fill_x2", frame)
    plan["shapes"] = [s for s in plan["shapes"] if not (s[0] == "Metal1" and s[5] == "VDD")]
    plan["pins"] = [p for p in plan["pins"] if p["net"] != "VDD"]
    plan["labels"] = [l for l in plan["labels"] if l["text"] != "VDD"]
    return cell, plan, {}


@pytest.mark.kit
@pytest.mark.damage(1, 'Metal1 spacing cut below M1.b', 'kit DRC (M1.b)')
def test_damage_metal1_spacing_caught_by_kit_drc(damaged_copies):
    r = damaged_copies["inv_x1: a Metal1 shape just under M1.b from its pin"]
    assert "M1.b" in r["drc_errors"]
    assert r["lvs_match"] is True     # the stray shape is not a device


@pytest.mark.kit
@pytest.mark.damage('2a', "one device's W changed in the CDL", 'kit LVS')
def test_damage_cdl_width_caught_by_kit_lvs(damaged_copies):
    r = damaged_copies["inv_x1: the CDL's NMOS W changed, the layout true"]
    assert r["drc_errors"] == {}
    assert r["lvs_match"] is False


@pytest.mark.kit
@pytest.mark.damage('4a', 'fill cell with its VDD rail cut', 'kit LVS')
def test_damage_broken_fill_rail_caught_by_kit_lvs(damaged_copies):
    """The fill's LVS context is meaningful: a fill whose VDD rail is cut fails it."""
    assert damaged_copies["fill_x2: its VDD rail cut"]["lvs_match"] is False


@pytest.mark.kit
def test_unseen_netlists_build_clean(tmp_path):
    """Static series-parallel gates and a non-dual domino gate the project never tuned on."""
    reports, summary = build(ROOT / "tests/cases/generic.cdl", tmp_path)
    for name, r in reports.items():
        assert r["drc_errors"] == {} and r["lvs_match"], (name, r)
    assert summary["array_drc_errors"] == {}


@pytest.mark.kit
def test_dynamic_cells_clean(library):
    """The datapath cells of "PNS-FCR: Flexible Charge Recycling Dynamic Circuit Technique for
    Low-Power Microprocessors" (Jinhui Wang, Na Gong and Eby G. Friedman; every cell of
    cells/dynamic.cdl is in the library build): kit DRC (between taps and in the abutment
    array), kit LVS and our deck (no dynamic node on Metal2, pins on tracks, straight
    gates)."""
    cells = library["report"]["cells"]
    names = [c.name for c in parse_cdl(ROOT / "cells" / "dynamic.cdl")]
    assert len(names) >= 11 and set(names) <= set(cells)
    for name in names:
        r = cells[name]
        assert r["drc_errors"] == {} and r["lvs_match"] and r["deck_errors"] == {}, (name, r)
    assert library["report"]["summary"]["array_drc_errors"] == {}
