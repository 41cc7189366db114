"""Liberty views (shtick.characterise + shtick.views.liberty): OpenSTA reads them clean,
liberty-parser finds every cell and arc with full tables, the committed files equal a fresh
characterisation at every corner (every cell but tspc_div23, see FRESH_CELLS; the damaged
parts of tests/fixtures/liberty_parts_damaged are caught by that comparison), one arc per cell re-simulated off-grid agrees with the tables within 10 %
(and a damaged table is caught by the same check), and the DC figures of the tie, decap,
tap and fill cells meet the stated specs."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from shtick import cores
from shtick.characterise import corners as C
from shtick.characterise import specs
from shtick.characterise.checks import read_liberty, resim_check
from shtick.netlist.cdl import parse_cdl
from shtick.views.domino import classify
from shtick.views.logic import Logic, arcs
from patches import patched_copy

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / "library.list"
LIB_DIR = ROOT / "lib"
CELLS = parse_cdl(CDL)
CORNERS = ("tt", "ss", "ff")
# the fresh characterisation in CI: every corner
FRESH_CORNERS = CORNERS
COMMITTED = {k: LIB_DIR / f"{C.CORNERS[k].library}.lib" for k in CORNERS}

# Stated here and in lib/shtick_hv_datasheet.json (from shtick.characterise.specs).
TIE_CURRENT_A = 10e-6      # sourced by tiehi, sunk by tielo
TIE_MARGIN_V = 0.05        # output within this of its rail at that current, every corner
DECAP_MIN_CAP_PF = 0.008
DECAP_MAX_LEAKAGE_PW = 1000.0
# The CI characterises afresh every cell at every corner but the cells of several state
# bits (classify() 'fsm': the 2/3 divider cell tspc_div23), and requires their committed
# Liberty groups and datasheet entries to be identical. tspc_div23's benches (every state
# and input vector of its state machine, each clock slew's check that it still divides)
# take half of a whole characterisation, about 700 s of one core per corner, more than CI
# has; its tables are held by re-simulation instead (test_div23_views.py: off-grid arcs
# within 10 % and the claimed slew limit at every corner), its constraints and pulse widths
# by the independent bench (test_sequential_constraints.py) and its leakage by the
# stopped-clock bench (test_state_leakage.py); it is a row of the unmet list, and `make
# liberty-check` compares every cell.
SEQUENTIAL = {c.name for c in CELLS if classify(c) == "fsm"}
FRESH_CELLS = [c.name for c in CELLS if c.name not in SEQUENTIAL]


@pytest.fixture(scope="session")
def fresh(clean_library, tmp_path_factory):
    """A fresh characterisation, on $JOBS worker processes, of the session's verified
    library build (conftest.py): every cell but tspc_div23 (FRESH_CELLS) at every corner,
    in a folder of this session's own, run beside the other tests (tests/background.py)."""
    import background
    background.start("fresh", clean_library, tmp_path_factory.mktemp("characterise"),
                     cores.jobs())
    lib = background.result("fresh")
    record = json.loads((clean_library / "characterise.json").read_text())
    return {"record": record, "lib": lib, "build": clean_library}


@pytest.fixture(scope="session")
def libs():
    return {k: read_liberty(COMMITTED[k]) for k in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_clean(corner, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {COMMITTED[corner]}\n"
                      f"puts \"cells [llength [get_lib_cells {C.CORNERS[corner].library}/*]]\"\n"
                      "exit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert f"cells {len(CELLS)}" in out, out


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_arc_and_table(corner, libs):
    lib = libs[corner]
    assert lib.args[0] == C.CORNERS[corner].library
    assert float(lib["nom_voltage"]) == C.CORNERS[corner].vdd
    assert float(lib["nom_temperature"]) == C.CORNERS[corner].temp
    for cell in CELLS:
        g = lib.get_group("cell", cell.name)
        assert g is not None, cell.name
        assert float(g["area"]) > 0
        if classify(cell):      # domino gates, FCR switch: tests/test_dynamic_function.py
            continue
        assert {p.args[0] for p in g.get_groups("pg_pin")} == {"VDD", "VSS"}
        lg = Logic(cell)
        for p in lg.inputs:
            assert float(g.get_group("pin", p)["capacitance"]) > 0, (cell.name, p)
        assert len(g.get_groups("leakage_power")) == (2 ** len(lg.inputs) if lg.inputs else 0)
        want = {(i, o): s for i, o, s in arcs(cell)}
        got = {}
        for o in lg.outputs:
            pin = g.get_group("pin", o)
            assert str(pin["function"]).strip('"') == lg.function(o)
            for t in pin.get_groups("timing"):
                got[(str(t["related_pin"]).strip('"'), o)] = str(t["timing_sense"])
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    shape = t.get_group(name).get_array("values").shape
                    assert shape[0] >= 5 and shape[1] >= 5, (cell.name, name, shape)
            powers = {str(x["related_pin"]).strip('"') for x in pin.get_groups("internal_power")}
            assert powers == {i for i, oo in want if oo == o}, cell.name
        assert got == want, cell.name
        if not lg.inputs and lg.outputs:     # tie: a constant, no arcs
            assert {str(g.get_group("pin", o)["function"]).strip('"')
                    for o in lg.outputs} <= {"1", "0"}


def cell_groups(text):
    """{cell name: the text of its `cell (...) { ... }` group} of a Liberty file."""
    out = {}
    for m in re.finditer(r"^\s*cell \((\w+)\) \{", text, re.M):
        depth, i = 0, m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                break
            i += 1
        out[m.group(1)] = text[m.start():i + 1]
    return out


def differing_cells(fresh_text, committed_text, cells):
    """The comparison of a committed Liberty with a fresh characterisation: the cells (of
    `cells`, in order) whose `cell (...)` group differs between the two texts, character for
    character; a cell missing from either side differs."""
    new, old = cell_groups(fresh_text), cell_groups(committed_text)
    return [c for c in cells if c not in new or c not in old or new[c] != old[c]]


def stale(fresh_dir, lib_dir):
    """The comparison of a Liberty folder with a fresh characterisation: [(file, cell)] of
    every FRESH_CELLS group of every FRESH_CORNERS Liberty, and every entry of the datasheet
    JSON, that differs (in order); ("shtick_hv_datasheet.json", "specs") when the stated
    specs differ."""
    out = []
    for k in FRESH_CORNERS:
        name = COMMITTED[k].name
        new = (Path(fresh_dir) / name).read_text()
        assert list(cell_groups(new)) == FRESH_CELLS
        out += [(name, c) for c in
                differing_cells(new, (Path(lib_dir) / name).read_text(), FRESH_CELLS)]
    sheet = "shtick_hv_datasheet.json"
    new = json.loads((Path(fresh_dir) / sheet).read_text())
    old = json.loads((Path(lib_dir) / sheet).read_text())
    if new["specs"] != old["specs"]:
        out.append((sheet, "specs"))
    for lib, cells in new["corners"].items():
        out += [(sheet, f"{lib}/{c}") for c in cells
                if cells[c] != old["corners"].get(lib, {}).get(c)]
    return out


def test_committed_equal_fresh(fresh):
    assert len(FRESH_CELLS) >= 25 and SEQUENTIAL == {"tspc_div23"}
    bad = stale(fresh["lib"], LIB_DIR)
    assert bad == [], f"{bad} in lib/ differ from a fresh characterisation: run `make liberty`"


DAMAGED = ROOT / "tests" / "fixtures" / "liberty_parts_damaged"


@pytest.mark.parametrize("patch, caught", [
    ("dff-setup-other-points-halved.patch",
     [("shtick_hv_tt_3p30V_25C.lib", "tspc_dff")]),
    ("ff-pin-cap-doubled.patch",
     [("shtick_hv_ff_3p60V_m40C.lib", "n_carry"),
      ("shtick_hv_datasheet.json", "shtick_hv_ff_3p60V_m40C/n_carry")]),
], ids=["dff-setup-other-points", "ff-pin-cap"])
@pytest.mark.damage(47, "a flip-flop's setup tables (tspc_dff tt, all but the first point "
                    "halved) or an ff pin capacitance (n_carry A doubled), the datasheet "
                    "changed to agree (tests/fixtures/liberty_parts_damaged)",
                    "committed-vs-fresh Liberty comparison at every corner")
def test_damaged_parts_are_caught(patch, caught, fresh, tmp_path):
    """The case's patch applied to a copy of lib/ (re-based onto the numbers as they are):
    the comparison test_committed_equal_fresh makes finds that cell, and it alone."""
    shutil.copytree(LIB_DIR, tmp_path / "lib")
    copy = patched_copy(DAMAGED / patch, ROOT, tmp_path, include="lib/*")
    assert stale(fresh["lib"], LIB_DIR) == []
    assert stale(fresh["lib"], copy / "lib") == caught


def _one_number_doubled(text, cell):
    """`text` with the first number of `cell`'s first cell_rise values doubled."""
    old = cell_groups(text)[cell]
    head, table = old.split("cell_rise", 1)
    values = table.index("values")
    m = re.compile(r"\d+\.\d+").search(table, values)
    doubled = f"{float(m.group(0)) * 2:.6g}"
    assert doubled != m.group(0)
    bad_group = head + "cell_rise" + table[:m.start()] + doubled + table[m.end():]
    return text.replace(old, bad_group)


@pytest.mark.damage(24, 'committed tt Liberty with one number doubled (inv_x1 cell_rise)',
                    'committed-vs-fresh Liberty comparison (test_committed_equal_fresh)')
def test_fresh_comparison_sees_a_changed_cell(fresh):
    """The comparison test_committed_equal_fresh makes, fed the committed tt Liberty as it
    is (nothing differs) and with one number of inv_x1 doubled (inv_x1, and it alone)."""
    committed = COMMITTED["tt"].read_text()
    fresh_text = (fresh["lib"] / COMMITTED["tt"].name).read_text()
    assert differing_cells(fresh_text, committed, FRESH_CELLS) == []
    damaged = _one_number_doubled(committed, "inv_x1")
    assert damaged != committed
    assert differing_cells(fresh_text, damaged, FRESH_CELLS) == ["inv_x1"]


@pytest.mark.parametrize("corner", CORNERS)
def test_resimulation_within_10_percent(corner, libs, fresh):
    for cell in CELLS:
        if classify(cell) or not arcs(cell):    # dynamic: test_dynamic_function.py
            continue
        rows = resim_check(COMMITTED[corner], cell, C.CORNERS[corner], lib=libs[corner],
                           build_dir=fresh["build"])
        bad = [r for r in rows if not r[-1]]
        assert not bad, (cell.name, bad)


@pytest.mark.damage(6, 'Liberty delay table halved', 're-simulation check')
def test_halved_table_is_caught(tmp_path, fresh):
    lib = read_liberty(COMMITTED["tt"])
    timing = lib.get_group("cell", "inv_x1").get_group("pin", "Y").get_groups("timing")[0]
    table = timing.get_group("cell_rise")
    table.set_array("values", table.get_array("values") / 2)
    damaged = tmp_path / "halved.lib"
    damaged.write_text(str(lib))
    cell = next(c for c in CELLS if c.name == "inv_x1")
    rows = resim_check(damaged, cell, C.CORNERS["tt"], build_dir=fresh["build"])
    failed = {r[0] for r in rows if not r[-1]}
    assert failed == {"cell_rise"}, rows


def _sheet():
    return json.loads((LIB_DIR / "shtick_hv_datasheet.json").read_text())


def test_specs_stated_in_datasheet():
    stated = {"TIE_CURRENT_A": TIE_CURRENT_A, "TIE_MARGIN_V": TIE_MARGIN_V,
              "DECAP_MIN_CAP_PF": DECAP_MIN_CAP_PF,
              "DECAP_MAX_LEAKAGE_PW": DECAP_MAX_LEAKAGE_PW}
    for k, v in stated.items():
        assert getattr(specs, k) == v
        assert _sheet()["specs"][k] == v


@pytest.mark.parametrize("corner", FRESH_CORNERS)
def test_tie_cells_hold_their_rail(corner, fresh):
    res = fresh["record"]["results"][corner]
    vdd = C.CORNERS[corner].vdd
    for cell in CELLS:
        lg = Logic(cell)
        if lg.inputs or not lg.outputs or not cell.devices:
            continue
        for o in lg.outputs:
            rail = vdd if lg.function(o) == "1" else 0.0
            faults = specs.tie_level_faults(res[cell.name]["tie_dc"], o, rail)
            assert not faults, f"{cell.name} at {corner}: {faults}"


@pytest.mark.parametrize("corner", FRESH_CORNERS)
def test_decap_capacitance_and_leakage(corner, fresh):
    r = fresh["record"]["results"][corner]["decap_x4"]
    assert not specs.decap_faults(r), (specs.decap_faults(r), r)


@pytest.mark.parametrize("corner", FRESH_CORNERS)
def test_tap_and_fill_do_not_leak(corner, fresh):
    res = fresh["record"]["results"][corner]
    empty = [c.name for c in CELLS if not c.devices]
    assert {"tap", "fill_x1", "fill_x2", "fill_x4"} <= set(empty)
    for name in empty:
        assert res[name]["leakage"] == {"-": 0.0}, (name, res[name]["leakage"])
