"""Every LEF PIN's DIRECTION and USE follow the cell's *.PININFO as its CDL states it
(shtick.views.lef_check.PIN_KIND: I -> INPUT, O -> OUTPUT, B -> INOUT, P -> INOUT USE POWER,
G -> INOUT USE GROUND), and every macro's PINs are its PININFO's pins: in the committed
lib/shtick_hv.lef and in one regenerated in this session from the session's library build.

The check reads the letters from the CDL text and the directions from the LEF text, never
from the LEF writer's table: a LEF with one pin's DIRECTION or USE changed fails on that pin
alone, and the writer with its direction table swapped (tests/fixtures/lef_direction_swapped,
applied to a copy of shtick/views/lef.py) is caught on every input and output pin.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from shtick.netlist.cdl import parse_cdl
from shtick.tech.frame import load_frame
from shtick.views.lef import load_plans, write_lef
from shtick.views.lef_check import check_lef, check_pin_kinds_lef, parse_lef, pininfo
from patches import patched_copy

ROOT = Path(__file__).resolve().parents[1]
LIBRARY_LIST = ROOT / "cells" / "library.list"
COMMITTED = ROOT / "lib" / "shtick_hv.lef"
CASE = ROOT / "tests" / "fixtures" / "lef_direction_swapped"
CELLS = parse_cdl(LIBRARY_LIST)


@pytest.fixture(scope="module")
def regenerated(library, tmp_path_factory):
    """The LEF written in this session from the session's library build (conftest.py)."""
    cells = parse_cdl(LIBRARY_LIST)
    lef = tmp_path_factory.mktemp("lef_kinds") / "shtick_hv.lef"
    lef.write_text(write_lef(load_plans(library["dir"], cells), cells, load_frame()))
    return lef


def letters():
    """{(cell, pin): letter} of every *.PININFO entry of the library, read from the CDL."""
    out = {}
    for c in CELLS:
        got, problems = pininfo(c)
        assert not problems, problems
        out.update({(c.name, p): l for p, (l, _) in got.items()})
    return out


@pytest.mark.parametrize("which", ["committed", "regenerated"])
def test_lef_pins_follow_pininfo(which, library, regenerated):
    """The whole LEF-vs-layout check (GDS of the session's build, and the PININFO) passes,
    and it has every kind of pin to hold: each letter, and an input of USE CLOCK."""
    lef = COMMITTED if which == "committed" else regenerated
    assert check_lef(lef, library["dir"], CELLS) == []
    macros = parse_lef(lef.read_text())
    want = letters()
    assert {(m, p) for m in macros for p in macros[m]["kind"]} == set(want)
    seen = {(want[(m, p)], k["DIRECTION"][0], k["USE"][0])
            for m in macros for p, k in macros[m]["kind"].items()}
    assert seen == {("I", "INPUT", "SIGNAL"), ("I", "INPUT", "CLOCK"),
                    ("O", "OUTPUT", "SIGNAL"), ("B", "INOUT", "SIGNAL"),
                    ("P", "INOUT", "POWER"), ("G", "INOUT", "GROUND")}, seen


def _changed(text, cell, pin, key, old, new):
    """The LEF text with one statement of one pin of one macro changed."""
    mac = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.S | re.M)
    blk = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", mac[0], re.S | re.M)
    line = f"    {key} {old} ;\n"
    assert blk[0].count(line) == 1, (cell, pin, key, old)
    at = mac.start() + blk.start()
    return text[:at] + blk[0].replace(line, f"    {key} {new} ;\n") + text[at + len(blk[0]):]


# (cell, pin, statement, as written, as changed, the PININFO letter): one item changed
CHANGES = [("n_and2", "Y", "DIRECTION", "OUTPUT", "INPUT", "O"),
           ("tspc_dff", "D", "DIRECTION", "INPUT", "OUTPUT", "I"),
           ("inv_x1", "A", "DIRECTION", "INPUT", "INOUT", "I"),
           ("fcr", "NN", "DIRECTION", "INOUT", "OUTPUT", "B"),
           ("tap", "VDD", "USE", "POWER", "GROUND", "P"),
           ("tspc_div2", "Q", "USE", "SIGNAL", "CLOCK", "O")]


@pytest.mark.parametrize("change", [None] + CHANGES,
                         ids=["untouched"] + [f"{c[0]}-{c[1]}-{c[2]}" for c in CHANGES])
def test_one_pin_changed_fails_alone(change, tmp_path):
    """The committed LEF as it is passes; with one pin's DIRECTION or USE changed, exactly
    that pin fails, the problem naming the cell, the pin, the LEF's word and the PININFO's."""
    text = COMMITTED.read_text()
    lef = tmp_path / "case.lef"
    if change is None:
        lef.write_text(text)
        assert check_pin_kinds_lef(lef, CELLS) == []
        return
    cell, pin, key, old, new, letter = change
    assert cell in {c.name for c in CELLS}
    lef.write_text(_changed(text, cell, pin, key, old, new))
    problems = check_pin_kinds_lef(lef, CELLS)
    assert len(problems) == 1, problems
    p = problems[0]
    assert p.startswith(f"{cell}: PIN {pin} ") and f"is {key} {new} in the LEF" in p, p
    assert f"*.PININFO {pin}:{letter} (" in p and f"asks for {key} {old}" in p, p


def test_pin_not_in_pininfo_fails(tmp_path):
    """inv_x1's PIN Y renamed Z: the PIN the PININFO does not name and the PININFO pin left
    with no PIN each fail, and nothing else."""
    text = COMMITTED.read_text()
    mac = re.search(r"^MACRO inv_x1\n.*?^END inv_x1\n", text, re.S | re.M)
    renamed = mac[0].replace("  PIN Y\n", "  PIN Z\n").replace("  END Y\n", "  END Z\n")
    assert renamed.count("PIN Z\n") == 1 and renamed.count("END Z\n") == 1
    lef = tmp_path / "case.lef"
    lef.write_text(text[:mac.start()] + renamed + text[mac.end():])
    problems = check_pin_kinds_lef(lef, CELLS)
    assert len(problems) == 2, problems
    assert problems[0] == f"inv_x1: PIN Z of {lef} is not in the cell's *.PININFO", problems
    assert re.fullmatch(rf"inv_x1: \*\.PININFO pin Y \(\S+row\.cdl line \d+\) has no PIN "
                        rf"in {re.escape(str(lef))}", problems[1]), problems


@pytest.mark.damage(40, "LEF writer with its direction table swapped (tests/fixtures/"
                    "lef_direction_swapped applied to a copy of shtick/views/lef.py), the LEF "
                    "regenerated with it", "LEF-vs-layout check (pin DIRECTION / USE against "
                    "the CDL's *.PININFO)")
def test_swapped_direction_writer_is_caught(library, tmp_path):
    build = library["dir"]
    copy = patched_copy(CASE / "lef-direction-swapped.patch", ROOT, tmp_path / "copy")
    writer = copy / "shtick" / "views" / "lef.py"
    assert 'DIRECTION = {"I": "OUTPUT", "O": "INPUT"' in writer.read_text()
    bad, good = tmp_path / "swapped.lef", tmp_path / "shtick_hv.lef"
    for args, out in ((["-m", "shtick.views.lef"], good), ([str(writer)], bad)):
        subprocess.run([sys.executable, *args, str(build), str(LIBRARY_LIST), str(out)],
                       cwd=ROOT, check=True, capture_output=True, text=True)
    # the swap changes DIRECTION lines alone: the geometry still matches the GDS
    changed = [(a, b) for a, b in zip(good.read_text().splitlines(), bad.read_text().splitlines())
               if a != b]
    assert changed and all(a.strip().startswith("DIRECTION") for a, _ in changed)

    def run_check(lef):
        return subprocess.run([sys.executable, "-m", "shtick.views.lef_check", str(lef),
                               str(build), str(LIBRARY_LIST)], cwd=ROOT, capture_output=True,
                              text=True)
    ok = run_check(good)
    assert ok.returncode == 0 and ok.stdout.strip() == "LEF matches GDS", ok.stdout + ok.stderr
    caught = run_check(bad)
    assert caught.returncode == 1 and "LEF matches GDS" not in caught.stdout
    problems = caught.stdout.splitlines()
    # every input and output pin of every cell is named, nothing else is
    want = {(c, p) for (c, p), l in letters().items() if l in "IO"}
    named = set()
    for p in problems:
        m = re.match(r"(\S+): PIN (\S+) \(.*\) is DIRECTION (\S+) in the LEF but \*\.PININFO "
                     r"\2:([IO]) \(.*\) asks for DIRECTION (\S+)$", p)
        assert m, p
        assert (m[3], m[5]) == {"I": ("OUTPUT", "INPUT"), "O": ("INPUT", "OUTPUT")}[m[4]], p
        named.add((m[1], m[2]))
    assert len(problems) == len(want) and named == want
