"""reports/compare.md's D flip-flop section: regenerated from the committed Liberty,
the kit's Liberty and spice netlist (read at run time), fresh ngspice cycle runs on the
extracted TSPC flops and the independent bench's setup figures (conftest.py's
`sequential_figures`), it must equal the committed section; a Liberty whose CLK->Q was
halved, or whose setup was halved with the section changed to agree, must be refused.

The TSPC cells are those of the session's one verified library build (conftest.py's
`clean_library`: cells/library.list holds cells/tspc.cdl, built fresh with kit DRC and LVS at
the start of every session), as test_tspc.py uses; nothing is reused from an earlier run.
Six ngspice cycle runs; the setup figures are the session's.
"""
import re
import shutil
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise import reports as R
from shtick.characterise.checks import read_liberty
from shtick.netlist.cdl import parse_cdl
from patches import patched_copy

pytestmark = pytest.mark.kit

ROOT = Path(__file__).resolve().parents[1]
TSPC = ROOT / "cells" / "tspc.cdl"
CORNERS = ("tt", "ss")
CASE = ROOT / "tests" / "fixtures" / "flop_setup_halved"


def _libs(lib_dir=ROOT / "lib"):
    return {k: read_liberty(Path(lib_dir) / f"{C.CORNERS[k].library}.lib") for k in CORNERS}


@pytest.fixture(scope="module")
def dff(library, clean_library, sequential_figures, tmp_path_factory):
    assert {c.name for c in parse_cdl(TSPC)} <= set(library["report"]["cells"])
    build_dir = clean_library
    kit = R.kit_dff_libs(CORNERS)
    energies = R.dff_energies(parse_cdl(TSPC), build_dir, tmp_path_factory.mktemp("dff"),
                              kit, CORNERS)
    constraints = {(k, n): sequential_figures[(n, k)] for k in CORNERS for n in R.OUR_DFFS}
    return kit, energies, constraints


def _section(libs, dff):
    kit, energies, constraints = dff
    return R.dff_section(libs, kit, energies, constraints, parse_cdl(TSPC))


def test_dff_section_equals_committed(dff):
    fresh = _section(_libs(), dff)
    committed = R.dff_section_of((ROOT / "reports" / "compare.md").read_text())
    assert [l.rstrip() for l in fresh if l.strip()] == \
        [l.rstrip() for l in committed if l.strip()]


def _halve_clk_to_q(text, cell):
    """The cell's cell_rise and cell_fall tables (its CLK->Q arc) with every value halved."""
    start = text.index(f"cell ({cell})")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
    block = text[start:end]

    def halve_table(m):
        return m.group(1) + re.sub(r"-?\d+\.?\d*(?:e-?\d+)?",
                                   lambda n: f"{float(n.group(0)) / 2:g}", m.group(2))
    new, n = re.subn(r"(cell_(?:rise|fall) \([^)]*\) \{\s*values \()([^;]*\);)",
                     halve_table, block)
    assert n == 2, n
    return text[:start] + new + text[end:]


def test_halved_clk_to_q_is_flagged(dff, tmp_path, monkeypatch):
    """Damage: our tt Liberty with tspc_dff's CLK->Q halved. The section is refused (its
    CLK->Q disagrees with the fresh simulation); built anyway without that check, it
    differs from the committed one."""
    for k in CORNERS:
        name = f"{C.CORNERS[k].library}.lib"
        text = (ROOT / "lib" / name).read_text()
        if k == "tt":
            text = _halve_clk_to_q(text, "tspc_dff")
        (tmp_path / name).write_text(text)
    bad = _libs(tmp_path)
    with pytest.raises(ValueError, match="tspc_dff tt: Liberty CLK->Q"):
        _section(bad, dff)
    monkeypatch.setattr(R, "DFF_SIM_TOL", float("inf"))
    section = _section(bad, dff)
    committed = R.dff_section_of((ROOT / "reports" / "compare.md").read_text())
    assert section != committed


@pytest.mark.damage("36a", "tspc_dff's tt setup_rising tables halved (tests/fixtures/"
                    "flop_setup_halved), compare.md's setup figures changed to agree",
                    "compare.md's D flip-flop section from the independent bench")
def test_halved_setup_with_agreeing_report_is_refused(dff, tmp_path):
    """The case's Liberty (its patch applied to a copy of lib/) cannot give a section: its
    setup disagrees with the independent bench. A committed section whose tt tspc_dff setup
    figures (lib and sim) were halved to agree with it differs from the fresh one."""
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    copy = patched_copy(CASE / "halved-setup.patch", ROOT, tmp_path, include="lib/*")
    with pytest.raises(ValueError, match="tspc_dff tt: Liberty setup_rising D"):
        _section(_libs(copy / "lib"), dff)
    committed = R.dff_section_of((ROOT / "reports" / "compare.md").read_text())
    row = next(n for n, l in enumerate(committed) if l.startswith("| tt | tspc_dff |"))
    cols = committed[row].split(" | ")
    for c in (6, 7):                       # setup D rise / fall, lib and sim
        cols[c] = " / ".join(f"{int(x) / 2:.0f}" for x in cols[c].split(" / "))
    agreeing = committed[:row] + [" | ".join(cols)] + committed[row + 1:]
    assert agreeing != committed
    fresh = _section(_libs(), dff)
    assert [l.rstrip() for l in fresh if l.strip()] == \
        [l.rstrip() for l in committed if l.strip()]
    assert [l.rstrip() for l in fresh if l.strip()] != \
        [l.rstrip() for l in agreeing if l.strip()]
