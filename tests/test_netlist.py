"""CDL reader: one good multi-cell file parsed exactly, one bad file per error class."""
from pathlib import Path

import pytest

from shtick.errors import ShtickError
from shtick.netlist.cdl import parse_cdl, parse_cdl_text

CASES = Path(__file__).parent / "cases" / "netlist"
# Test values only; at run time the caller reads these from the kit's rules.
MIN_L = {"n": 0.45, "p": 0.40}
GRID = 0.005


def _cells():
    return {c.name: c for c in parse_cdl(CASES / "good.cdl", min_l=MIN_L)}


def test_good_file_cells_in_order():
    cells = parse_cdl(CASES / "good.cdl", min_l=MIN_L)
    assert [c.name for c in cells] == ["inv_x1", "nand2_x1", "fill_x1", "dlat_x1"]
    assert [c.line for c in cells] == [2, 9, 18, 22]
    assert all(c.path == str(CASES / "good.cdl") for c in cells)


def test_inverter():
    inv = _cells()["inv_x1"]
    assert inv.pins == ["Y", "A", "VDD", "VSS"]
    assert inv.directions == {"A": "I", "Y": "O", "VDD": "P", "VSS": "G"}
    mn, mp = inv.devices
    assert (mn.name, mn.drain, mn.gate, mn.source, mn.bulk, mn.model) == \
        ("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos")
    assert (mn.w, mn.l, mn.m, mn.ng, mn.line, mn.kind) == (0.74, 0.45, 1, 1, 4, "n")
    assert (mp.w, mp.l, mp.ng, mp.line, mp.kind) == (1.48, 0.45, 1, 5, "p")
    assert inv.dynamic == []
    assert inv.text == (".SUBCKT inv_x1 Y A VDD VSS\n"
                        "*.PININFO A:I Y:O VDD:P VSS:G\n"
                        "MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1\n"
                        "MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u\n"
                        "+ ng=1\n"
                        ".ENDS\n")


def test_nand2_units_and_multiple_pininfo():
    nand = _cells()["nand2_x1"]
    assert nand.pins == ["Y", "A", "B", "VDD", "VSS"]
    # B (bidirectional) kept as written for the kit's VDD/VSS.
    assert nand.directions == {"A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    # 740.00n, 7.4e-07 (metres) and 0.74u all read as 0.74 um, without float noise.
    assert [(d.name, d.w, d.l, d.m, d.ng) for d in nand.devices] == [
        ("MN0", 0.74, 0.45, 1, 1), ("MN1", 0.74, 0.45, 1, 1),
        ("MP0", 1.12, 0.45, 2, 1), ("MP1", 1.12, 0.45, 1, 2)]
    assert nand.text.endswith(".ends nand2_x1\n")


def test_fill_cell_has_no_devices():
    fill = _cells()["fill_x1"]
    assert fill.pins == ["VDD", "VSS"]
    assert fill.devices == []
    assert fill.text == ".SUBCKT fill_x1 VDD VSS\n*.PININFO VDD:P VSS:G\n.ENDS\n"


def test_dynamic_and_continuations():
    lat = _cells()["dlat_x1"]
    assert lat.dynamic == ["mem"]
    xn1 = lat.devices[2]
    assert (xn1.name, xn1.drain, xn1.gate, xn1.source, xn1.bulk) == ("XN1", "mem", "gn", "D", "VSS")
    assert (xn1.w, xn1.l, xn1.line) == (0.74, 0.45, 27)
    assert [(d.name, d.w, d.ng) for d in lat.devices[-2:]] == [("MN2", 1.48, 2), ("MP2", 2.96, 2)]
    lines = (CASES / "good.cdl").read_text().splitlines()
    assert lat.text == "\n".join(lines[21:33]) + "\n"  # lines 22..33, .SUBCKT to .ENDS


def test_text_api_and_no_min_l():
    cells = parse_cdl_text((CASES / "good.cdl").read_text())
    assert len(cells) == 4 and cells[0].path == "<text>"
    # Without min_l the length check is skipped, but l= is still required.
    assert parse_cdl_text(".subckt c A VSS\nMN0 A A VSS VSS sg13_hv_nmos w=1u l=0.1u\n.ends\n")[0].devices[0].l == 0.1


BAD = [
    # file, cell, line, key words
    ("device_outside", None, 2, "outside"),
    ("too_few", "inv_x1", 2, "malformed"),
    ("param_no_eq", "inv_x1", 2, "missing '='"),
    ("bad_number", "inv_x1", 2, "bad number"),
    ("ends_alone", None, 2, ".ENDS without .SUBCKT"),
    ("missing_ends", "inv_x1", 1, "missing .ENDS"),
    ("nested", "inv_x1", 3, "nested"),
    ("pininfo_pin", "inv_x1", 2, "not in the .SUBCKT header"),
    ("direction", "inv_x1", 2, "direction"),
    ("dup_device", "inv_x1", 3, "duplicate device name MN0"),
    ("dup_subckt", "fill_x1", 3, "duplicate subckt"),
    ("dup_pin", "inv_x1", 1, "duplicate pin A"),
    ("model_lv", "inv_x1", 2, "unknown device model sg13_lv_nmos"),
    ("model_resistor", "inv_x1", 2, "unknown device model rppd"),
    ("model_x", "buf_x1", 2, "unknown device model inv_x9"),
    ("short_l", "inv_x1", 3, "below the kit minimum"),
    ("missing_l", "inv_x1", 2, "l missing"),
    ("missing_w", "inv_x1", 2, "w missing"),
    ("zero_w", "inv_x1", 2, "must be > 0"),
    ("bad_m", "inv_x1", 2, "m='1.5' is not a positive integer"),
    ("bad_ng", "inv_x1", 2, "ng='0' is not a positive integer"),
    ("ng_grid", "inv_x1", 2, "grid"),
    ("floating_gate", "inv_x1", 4, "floating gate: net nx"),
    ("unused_pin", "inv_x1", 1, "pin B is not used"),
    ("dynamic", "inv_x1", 3, "DYNAMIC net ghost"),
    ("bulk", "inv_x1", 3, "bulk of MN0 is VDD, expected the ground pin"),
]


@pytest.mark.parametrize("name,cell,line,words", BAD, ids=[b[0] for b in BAD])
def test_bad_file(name, cell, line, words):
    path = CASES / f"bad_{name}.cdl"
    with pytest.raises(ShtickError) as info:
        parse_cdl(path, min_l=MIN_L, grid=GRID)
    e = info.value
    assert (e.cell, e.line, e.path) == (cell, line, str(path))
    msg = str(e)
    assert f"{path}:{line}" in msg
    if cell:
        assert f"cell {cell}" in msg
    assert words in msg


def test_every_bad_file_has_a_test():
    assert {p.name for p in CASES.glob("bad_*.cdl")} == {f"bad_{b[0]}.cdl" for b in BAD}
