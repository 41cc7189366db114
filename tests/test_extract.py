"""Magic extraction + netgen LVS and parasitic netlists of the row cells."""
import os
import re
import subprocess

import pytest

from shtick import cores
from shtick.characterise import corners as C
from shtick.extract import cdl_to_spice, magic_lvs_many, netgen_lvs, pex_netlist
from shtick.extract.lvs import context_paths
from shtick.netlist.cdl import parse_cdl

ROW = os.path.join(os.path.dirname(__file__), "..", "cells", "row.cdl")


def test_cdl_to_spice_makes_mos_cards_subcircuit_calls(tmp_path):
    cdl = tmp_path / "a.cdl"
    cdl.write_text(".SUBCKT a Y A VDD VSS\n*.PININFO A:I Y:O VDD:P VSS:G\n"
                   "MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1\n.ENDS\n")
    text = cdl_to_spice(cdl, tmp_path / "a.spice").read_text()
    assert "XMN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.74u l=0.45u ng=1" in text
    assert ".SUBCKT a Y A VDD VSS" in text


@pytest.fixture(scope="session")
def lib(clean_library):
    """The session's verified library build (conftest.py); the row cells are in it."""
    return clean_library


CELLS = [c.name for c in parse_cdl(ROW)]


@pytest.mark.kit
def test_every_row_cell_matches_uniquely(lib):
    res = magic_lvs_many(lib, CELLS, jobs=cores.jobs())
    bad = {c: r for c, r in res.items() if not r["match"] or r["property_errors"]}
    assert not bad, bad


@pytest.mark.kit
def test_every_dynamic_cell_matches_uniquely(library, lib):
    """Magic/netgen match for the domino, zipper and FCR cells too."""
    from shtick.fcr.build import NETLIST
    cells = [c.name for c in parse_cdl(NETLIST)]
    assert set(cells) <= set(library["report"]["cells"])
    res = magic_lvs_many(lib, cells, jobs=cores.jobs())
    bad = {c: r for c, r in res.items() if not r["match"] or r["property_errors"]}
    assert not bad, bad
    assert len(res) == len(cells) >= 11


@pytest.mark.kit
def test_wrong_width_gives_property_errors(lib, tmp_path):
    from shtick.extract.magic import extract
    gds, top, cdl = context_paths(lib, "inv_x1")
    wrong = tmp_path / "wrong.cdl"
    text = cdl.read_text()
    assert "w=0.74u" in text
    wrong.write_text(text.replace("w=0.74u", "w=0.84u", 1))
    spice = extract(gds, top, tmp_path / "x", "lvs")
    res = netgen_lvs(spice, top + "_flat", wrong, top, tmp_path / "n")
    assert res["property_errors"] and not res["match"]


def _transient(pex, cell, inp, out, run_dir):
    """Pulse `inp` (high 1.1-3.1 ns); return `out` in V at 2.5 ns (input high) and 4.5 ns (low)."""
    head = next(l for l in pex.read_text().splitlines() if l.startswith(".subckt"))
    conn = {inp: "a", out: "y", "VDD": "vdd", "VSS": "0"}
    pins = [conn[p] for p in head.split()[2:]]
    run_dir, env = C.ngspice_dir(run_dir)   # the kit's .spiceinit (OSDI models), one thread
    deck = run_dir / "tb.sp"
    deck.write_text(f"""* smoke test of {cell}
.lib cornerMOShv.lib mos_tt
.include {pex}
VDD vdd 0 3.3
VA a 0 PULSE(0 3.3 1n 100p 100p 2n 4n)
X1 {' '.join(pins)} {cell}
C1 y 0 5f
.tran 10p 6n
.control
run
meas tran yhi find v(y) at=2.5n
meas tran ylo find v(y) at=4.5n
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=env,
                       capture_output=True, text=True)
    vals = dict(re.findall(r"^(yhi|ylo)\s*=\s*(\S+)", r.stdout, re.M))
    assert len(vals) == 2, r.stdout + r.stderr
    return float(vals["yhi"]), float(vals["ylo"])


@pytest.mark.kit
@pytest.mark.parametrize("cell,inp,out,inverting", [("inv_x1", "A", "Y", True),
                                                   ("buf_x2", "A", "X", False)])
def test_pex_netlist_has_caps_and_simulates(lib, tmp_path, cell, inp, out, inverting):
    pex, caps = pex_netlist(lib, cell, tmp_path / f"{cell}.pex.spice")
    assert caps[out] > 0 and caps[inp] > 0
    assert (tmp_path / f"{cell}.pex.json").exists()
    text = pex.read_text()
    assert re.search(r"^C\S* .*\b" + out + r"\b", text, re.M)
    assert re.search(r"^X\S* \S+ \S+ \S+ VSS sg13_hv_nmos .*w=\S+ l=0.45u", text, re.M)
    at_in_hi, at_in_lo = _transient(pex, cell, inp, out, tmp_path / "sim")
    low, high = (at_in_hi, at_in_lo) if inverting else (at_in_lo, at_in_hi)
    assert low < 0.3 and high > 3.0, (at_in_hi, at_in_lo)


@pytest.mark.kit
def test_pex_netlist_is_the_same_every_run(lib, tmp_path):
    """Magic writes its cards in an order that changes between runs; ngspice's results
    follow the card order in their last digits, so the committed Liberty could not equal a
    fresh characterisation. Five extractions of one cell must give one netlist, byte for byte."""
    texts = {pex_netlist(lib, "buf_x4", tmp_path / f"{i}" / "buf_x4.pex.spice",
                         run_dir=tmp_path / f"magic{i}")[0].read_text() for i in range(5)}
    assert len(texts) == 1
