"""The one list of what is not met (unmet.toml, shtick/reports/unmet.py, `make unmet`).

Every row is read from its report and must still be unmet (a met row leaves the list);
every item of the specification is held by a named test or a row; every figure of the
reports that misses its goal has a row. The specification and the anchors are read from committed copies
(tests/fixtures/), held equal to ../shared/ here.
"""
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from shtick.reports import unmet as U

ROOT = Path(__file__).resolve().parents[1]
SHARED = ROOT.parent / "shared"
FIXTURES = ROOT / "tests" / "fixtures"
COVERAGE = ROOT / "tests" / "cases" / "spec_coverage.toml"
ROWS = U.load()
# pairs of ours and the anchor library's cells (tests/fixtures/anchors.md) with an FO4 figure
ANCHOR_OF = {"inv_x1": "inv_1", "inv_x2": "inv_2", "inv_x4": "inv_4", "inv_x8": "inv_8",
             "buf_x2": "buf_2", "buf_x4": "buf_4", "buf_x8": "buf_8"}


@pytest.mark.parametrize("name", ["specification.md", "anchors.md"])
def test_fixtures_equal_shared(name):
    """The committed copies are the project's specification and anchors as they stand."""
    assert (FIXTURES / name).read_text() == (SHARED / name).read_text(), \
        f"tests/fixtures/{name} differs from ../shared/{name}: copy it and revisit the list"


def test_rows_are_well_formed():
    ids = [r["id"] for r in ROWS]
    assert len(ids) == len(set(ids)), "row ids repeat"
    for r in ROWS:
        assert r["measure"] in U.MEASURES, r["id"]
        assert re.fullmatch(r"tests/[\w/]+\.py::test_\w+", r["closes"]), r["id"]


@pytest.mark.parametrize("row", ROWS, ids=[r["id"] for r in ROWS])
def test_row_is_still_unmet(row):
    """A row is read from its report now; one that is met must leave the list."""
    measured, met = U.measure(ROOT, row)
    assert not met, f"{row['id']} is met ({measured}): take it out of unmet.toml"


def spec_items(text):
    """The items of the specification: its '- ' bullets (continuation lines joined), by heading,
    the 'Out of scope' paragraph aside."""
    items, heading = [], None
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line[3:].strip()
        elif line.startswith("- ") and heading != "Out of scope":
            items.append(line[2:].strip())
        elif line.startswith("  ") and items and line.strip():
            items[-1] += " " + line.strip()
    return items


def coverage_of(item, entries):
    return [e for e in entries if item.startswith(e["item"])]


def test_every_spec_item_has_a_test_or_a_row():
    items = spec_items((FIXTURES / "specification.md").read_text())
    assert len(items) >= 40, len(items)
    entries = tomllib.loads(COVERAGE.read_text())["item"]
    ids = {r["id"] for r in ROWS}
    for item in items:
        cov = coverage_of(item, entries)
        assert len(cov) == 1, f"specification item {item!r}: {len(cov)} coverage entries"
        e = cov[0]
        assert e.get("tests") or e.get("rows"), item
        for t in e.get("tests", []):
            assert U.written(ROOT, t), f"{item!r}: no test {t}"
        for r in e.get("rows", []):
            assert r in ids, f"{item!r}: no row {r} in unmet.toml"
    for e in entries:
        assert any(i.startswith(e["item"]) for i in items), f"no specification item {e['item']!r}"
    for r in ROWS:
        if r["spec"]:
            assert any(i.startswith(r["spec"]) for i in items), (r["id"], r["spec"])


def test_a_spec_item_without_a_test_or_row_is_caught():
    """Damage: an item added to the specification that nothing holds finds no coverage entry."""
    text = (FIXTURES / "specification.md").read_text() + "\n## More\n- A cell nobody built.\n"
    entries = tomllib.loads(COVERAGE.read_text())["item"]
    bare = [i for i in spec_items(text) if not coverage_of(i, entries)]
    assert bare == ["A cell nobody built."]


def test_every_np_pair_out_of_goal_has_a_row():
    """reports/np_area.md: a pair outside the 0.9-1.1 goal is a row `np-area-<n cell>`."""
    ids = {r["id"] for r in ROWS}
    rows = U._table_rows((ROOT / "reports" / "np_area.md").read_text())
    pairs = [r for r in rows if len(r) == 8 and r[0] != "n cell"]
    assert pairs
    for r in pairs:
        assert r[7] in ("yes", "no"), r
        if r[7] == "no":
            assert f"np-area-{r[0]}" in ids, f"n/p pair {r[0]}/{r[3]} ratio {r[6]} has no row"


def test_every_fo4_figure_behind_its_anchor_has_a_row():
    """Every cell of ours with an anchor whose FO4 figure (reports/delay.md, tt, from the
    Liberty) is slower than the anchor's has its row `fo4-<cell>`."""
    ids = {r["id"] for r in ROWS}
    cells = set(U.library_cells(ROOT))
    checked = 0
    for ours, theirs in ANCHOR_OF.items():
        if ours not in cells:
            continue
        checked += 1
        if U.delay_fo4(ROOT, ours) > U.anchor_fo4(ROOT, theirs):
            assert f"fo4-{ours}" in ids, f"{ours} FO4 behind {theirs} has no row"
    assert checked >= 5


def test_ci_report_over_the_hour_has_a_row():
    """reports/ci.md (make ci-report) records a whole `make test` on 2 cores with nothing
    failed; a recorded run longer than the specification's 60 minutes is the row `ci-within-the-hour`
    (a figure of a report, read like the others; no test here is timed)."""
    text = (ROOT / "reports" / "ci.md").read_text()
    m = re.search(r"wall time: \*\*(\d+) s\*\* on (\d+) cores; (\d+) passed, (\d+) failed", text)
    assert m, text[:400]
    seconds, cores, passed, failed = map(int, m.groups())
    assert cores == 2 and failed == 0 and passed > 0
    if seconds > 60 * 60:
        assert "ci-within-the-hour" in {r["id"] for r in ROWS}, f"{seconds} s and no row"


# -- each measure at its limit: just past it the row is unmet, at it the row is met ------------
def _root_copy(tmp_path):
    for d in ("reports", "cells"):
        shutil.copytree(ROOT / d, tmp_path / d)
    (tmp_path / "tests" / "fixtures").mkdir(parents=True)
    shutil.copy(ROOT / U.ANCHORS, tmp_path / U.ANCHORS)
    shutil.copy(ROOT / U.LIST, tmp_path / U.LIST)
    return tmp_path


# the figures of reports/plan_effort.md, read by their measures whether or not a row is open
PLAN_EFFORT = {"plan-refusal-within-30s": {"limit": 30.0, "measure": "plan_refusals_within_target"},
               "width-within-exhaustive": {"limit": 1.05, "measure": "width_against_exhaustive"}}


# figures whose rows leave the list once met: the limit and measure a row of theirs has, for
# the gates below when the row is gone (the CI time: the specification's 60 minutes)
FIGURE_ROWS = {**PLAN_EFFORT,
               "ci-within-the-hour": {"limit": 3600, "measure": "ci_time_within_limit"}}


def _row(rid):
    return next((r for r in ROWS if r["id"] == rid), None) or {"id": rid, **FIGURE_ROWS[rid]}


@pytest.mark.parametrize("rid", sorted(PLAN_EFFORT))
def test_every_plan_effort_figure_out_of_its_target_has_a_row(rid):
    """reports/plan_effort.md (make bench): a refusal over its target, or a small cell wider
    than the target times the narrowest order, is its row."""
    got, met = U.measure(ROOT, _row(rid))
    assert met or rid in {r["id"] for r in ROWS}, f"{got} and no row {rid}"


def _set_shares(root, share):
    """reports/fcr.md with the share of Nn's charge set to `share` % on every row marked
    (paper): the vectors of "PNS-FCR: Flexible Charge Recycling Dynamic Circuit Technique for
    Low-Power Microprocessors" (Jinhui Wang, Na Gong and Eby G. Friedman, Section III-C)."""
    f = root / "reports" / "fcr.md"
    out = []
    for line in f.read_text().splitlines():
        if line.startswith("|") and "(paper)" in line:
            cells = line.split("|")
            cells[10] = re.sub(r"^\s*-?[\d.]+%", f" {share}%", cells[10])
            line = "|".join(cells)
        out.append(line)
    f.write_text("\n".join(out) + "\n")


@pytest.mark.gate("unmet fcr-charge-share", ">= 10 % (unmet.toml limit)", "share 10.0 %", "pass")
def test_fcr_share_at_the_limit_is_met(tmp_path):
    root = _root_copy(tmp_path)
    _set_shares(root, "10.0")
    assert U.measure(root, _row("fcr-charge-share"))[1] is True


@pytest.mark.gate("unmet fcr-charge-share", ">= 10 % (unmet.toml limit)", "share 9.9 %", "fail")
def test_fcr_share_just_below_the_limit_is_unmet(tmp_path):
    root = _root_copy(tmp_path)
    _set_shares(root, "9.9")
    assert U.measure(root, _row("fcr-charge-share"))[1] is False


def _set_fo4(root, cell, ps):
    f = root / "reports" / "delay.md"
    f.write_text(re.sub(rf"^(\| {cell} \|.*\| )[\d.]+ \|$", rf"\g<1>{ps} |", f.read_text(),
                        count=1, flags=re.M))


@pytest.mark.gate("unmet fo4-inv_x1", "<= anchor inv_1 FO4", "equal to the anchor", "pass")
def test_fo4_equal_to_the_anchor_is_met(tmp_path):
    root = _root_copy(tmp_path)
    _set_fo4(root, "inv_x1", U.anchor_fo4(ROOT, "inv_1"))
    assert U.measure(root, _row("fo4-inv_x1"))[1] is True


@pytest.mark.gate("unmet fo4-inv_x1", "<= anchor inv_1 FO4", "anchor + 0.1 ps", "fail")
def test_fo4_just_behind_the_anchor_is_unmet(tmp_path):
    root = _root_copy(tmp_path)
    _set_fo4(root, "inv_x1", round(U.anchor_fo4(ROOT, "inv_1") + 0.1, 1))
    assert U.measure(root, _row("fo4-inv_x1"))[1] is False


def test_a_cell_back_in_the_library_leaves_the_list(tmp_path):
    """Damage: n_and3 put back into the library makes its row met (so the list test fails)."""
    root = _root_copy(tmp_path)
    (root / "cells" / "extra.cdl").write_text(".SUBCKT n_and3 A B C CLK Y VDD VSS\n.ENDS\n")
    with open(root / "cells" / "library.list", "a") as f:
        f.write("extra.cdl\n")
    assert U.measure(root, _row("cell-n_and3"))[1] is True


def test_a_written_closing_test_leaves_the_list(tmp_path):
    """Damage: the test that closes the prescaler row written makes the row met."""
    root = _root_copy(tmp_path)
    path, _, name = _row("prescaler-4-5")["closes"].partition("::")
    (root / path).parent.mkdir(parents=True, exist_ok=True)
    (root / path).write_text(f"def {name}():\n    pass\n")
    assert U.measure(root, _row("prescaler-4-5"))[1] is True


def test_make_unmet_prints_every_row():
    p = subprocess.run(["make", "-s", "unmet"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for r in ROWS:
        assert f"| {r['id']} |" in p.stdout, r["id"]


def test_every_leakage_beyond_a_nanowatt_has_a_row():
    """A cell whose Liberty leakage passes 1000 pW at some corner (the decap's stated
    maximum; a static cell here leaks a few pW) has its row `leakage-<cell>`."""
    ids = {r["id"] for r in ROWS}
    seen = 0
    for cell in U.library_cells(ROOT):
        _, ok = U.liberty_leakage(ROOT, {"cell": cell, "limit": 1000.0})
        seen += 1
        if not ok:
            assert f"leakage-{cell}" in ids, f"{cell} leaks over 1000 pW and has no row"
    assert seen >= 20


def _set_refusals(root, over):
    f = root / "reports" / "plan_effort.md"
    f.write_text(re.sub(r"\d+ of (\d+) refusals over the ([\d.]+) s target",
                        rf"{over} of \1 refusals over the \2 s target", f.read_text()))


@pytest.mark.gate("unmet plan-refusal-within-30s", "no refusal over 30 s", "0 refusals over", "pass")
def test_no_refusal_over_the_target_is_met(tmp_path):
    root = _root_copy(tmp_path)
    _set_refusals(root, 0)
    assert U.measure(root, _row("plan-refusal-within-30s"))[1] is True


@pytest.mark.gate("unmet plan-refusal-within-30s", "no refusal over 30 s", "1 refusal over", "fail")
def test_one_refusal_over_the_target_is_unmet(tmp_path):
    root = _root_copy(tmp_path)
    _set_refusals(root, 1)
    assert U.measure(root, _row("plan-refusal-within-30s"))[1] is False


@pytest.mark.parametrize("verdict,met", [
    pytest.param("clean", True, marks=pytest.mark.gate("unmet corpus-CELL", "clean", "clean", "pass")),
    pytest.param("NOT CLEAN", False, marks=pytest.mark.gate("unmet corpus-CELL", "clean", "built, not clean", "fail")),
    pytest.param("cannot be made", False, marks=pytest.mark.gate("unmet corpus-CELL", "clean", "refused", "fail")),
])
def test_a_corpus_row_is_met_only_when_its_cell_is_clean(tmp_path, verdict, met):
    root = _root_copy(tmp_path)
    row = next(r for r in ROWS if r["id"].startswith("corpus-"))
    f = root / "reports" / "corpus.md"
    f.write_text(re.sub(rf"^(\| {row['cell']} \|.*\| )[^|]+ \|$", rf"\g<1>{verdict} |",
                        f.read_text(), count=1, flags=re.M))
    assert U.measure(root, row) == (verdict, met)


def _set_width_ratio(root, ratio):
    f = root / "reports" / "plan_effort.md"
    over = int(ratio > 1.05)
    f.write_text(re.sub(r"\d+ of (\d+) small cells over the ([\d.]+) x target; largest ratio "
                        r"\*\*[\d.]+\*\*",
                        rf"{over} of \1 small cells over the \2 x target; largest ratio "
                        rf"**{ratio:.3f}**", f.read_text()))


def _set_ci_seconds(root, seconds):
    f = root / "reports" / "ci.md"
    f.write_text(re.sub(r"wall time: \*\*\d+ s\*\*", f"wall time: **{seconds} s**", f.read_text()))


@pytest.mark.parametrize("rid,setter,value,met", [
    pytest.param("ci-within-the-hour", _set_ci_seconds, 3600, True,
                 marks=pytest.mark.gate("unmet ci-within-the-hour", "<= 3600 s", "3600 s", "pass")),
    pytest.param("ci-within-the-hour", _set_ci_seconds, 3601, False,
                 marks=pytest.mark.gate("unmet ci-within-the-hour", "<= 3600 s", "3601 s", "fail")),
    pytest.param("width-within-exhaustive", _set_width_ratio, 1.05, True,
                 marks=pytest.mark.gate("unmet width-within-exhaustive", "<= 1.05", "1.050", "pass")),
    pytest.param("width-within-exhaustive", _set_width_ratio, 1.051, False,
                 marks=pytest.mark.gate("unmet width-within-exhaustive", "<= 1.05", "1.051", "fail")),
])
def test_a_figure_at_its_limit(tmp_path, rid, setter, value, met):
    root = _root_copy(tmp_path)
    setter(root, value)
    assert U.measure(root, _row(rid))[1] is met
