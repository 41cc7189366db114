"""Files that are not netlists: `shtick build` refuses each with exit 2 and one line naming
the file (and the line, where there is one) and what is wrong, writes nothing and starts no
kit run (the README, Use: exit code 2; the specification, What CI checks on every landing: a
check that cannot run never passes).

tests/fixtures/not_netlists holds a binary and an empty file as they were met; the other
cases are written here, each one step away from a file that is read."""
import subprocess
import sys
from pathlib import Path

import pytest

from shtick.errors import ShtickError
from shtick.netlist.cdl import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "not_netlists"
INV = (".SUBCKT inv_t Y A VDD VSS\n*.PININFO A:I Y:O VDD:P VSS:G\n"
       "MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u\n"
       "MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l=0.45u\n.ENDS\n")


def shtick_build(netlist, out):
    return subprocess.run([sys.executable, "-m", "shtick.cli", "build", str(netlist),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def _written(tmp_path, name, content):
    p = tmp_path / name
    if isinstance(content, bytes):
        p.write_bytes(content)
    else:
        p.write_text(content)
    return p


# (file, what the message must say besides the file's name, line or None)
CASES = {
    "binary": (lambda t: FIXTURES / "binary.cdl", "not a text file", 1),
    "empty": (lambda t: FIXTURES / "empty.cdl", "holds no .SUBCKT", None),
    "missing": (lambda t: t / "missing.cdl", "no such file", None),
    "folder": (lambda t: t, "is a folder", None),
    "comments only": (lambda t: _written(t, "comments.cdl", "* a title\n\n* no cell\n"),
                      "holds no .SUBCKT", None),
    "latin-1 on line 3": (lambda t: _written(t, "latin1.cdl",
                                             b"* title\n* ok\n* caf\xe9\n" + INV.encode()),
                          "not UTF-8", 3),
    "NUL on line 2": (lambda t: _written(t, "nul.cdl", b"* title\n*\x00\n" + INV.encode()),
                      "not a text file", 2),
    "empty list": (lambda t: _written(t, "empty.list", "# nothing listed\n"),
                   "names no netlist file", None),
    "list naming a missing file": (lambda t: _written(t, "gap.list", "# one\n\nnot_here.cdl\n"),
                                   "names not_here.cdl", 3),
}


@pytest.mark.parametrize("case", list(CASES))
def test_a_file_that_is_not_a_netlist_is_refused_before_any_work(tmp_path, case):
    make, words, line = CASES[case]
    netlist = make(tmp_path)
    out = tmp_path / "out"
    p = shtick_build(netlist, out)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr                       # one message, no traceback
    msg = lines[0]
    assert "Traceback" not in p.stderr and str(netlist) in msg and words in msg, msg
    if line is not None:
        assert f"{netlist}:{line}:" in msg, msg
    assert not out.exists()                                # nothing written, no kit run
    assert "plan" not in p.stderr and p.stdout == ""


def test_a_good_file_beside_each_bad_one_is_read(tmp_path):
    """The neighbours of the refused cases read: the same text without the bad byte, a
    list naming a file that is there, a comment before the cell."""
    good = _written(tmp_path, "good.cdl", "* caf\u00e9 (UTF-8 is text)\n" + INV)
    assert [c.name for c in parse_cdl(good)] == ["inv_t"]
    lst = _written(tmp_path, "one.list", "# one\n\ngood.cdl\n")
    assert [c.name for c in parse_cdl(lst)] == ["inv_t"]
    with pytest.raises(ShtickError, match="holds no .SUBCKT"):
        parse_cdl(_written(tmp_path, "blank.cdl", "\n \n"))
