"""The one list of what is not met: unmet.toml, each row's measured value read from its
report (never typed), printed as a table by `make unmet` (and by .ci/run after every run).

A row is either a figure of ours not yet met (a target, a report it is measured in) or an
item not yet built (a cell, a view CI does not regenerate, a fault still open). Each row
names the `measure` that reads it: a function here returning (measured text, met). A met
row must leave the list (tests/test_unmet.py); the list is empty only when all is met.

Usage: python -m shtick.reports.unmet [ROOT]
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIST = "unmet.toml"
FIELDS = ("id", "what", "target", "report", "closes", "measure", "spec")
# the anchors (the best thick-oxide cells for this kit), as ../shared/anchors.md gives them;
# the committed copy, held equal to shared/ by tests/test_unmet.py
ANCHORS = "tests/fixtures/anchors.md"


def load(root=ROOT):
    rows = tomllib.loads((Path(root) / LIST).read_text())["row"]
    for r in rows:
        missing = [f for f in FIELDS if f not in r]
        if missing:
            raise ValueError(f"{LIST}: row {r.get('id', '?')} lacks {', '.join(missing)}")
    return rows


# -- reading reports -------------------------------------------------------------------------
def _table_rows(text):
    """The cells of every Markdown table row of `text`, as lists of stripped strings."""
    return [[c.strip() for c in line.strip().strip("|").split("|")]
            for line in text.splitlines() if line.startswith("|") and "---" not in line]


def _sections(text, level="###"):
    """{heading's first word: body} of the sections at `level` of a Markdown text."""
    out, cur = {}, None
    for line in text.splitlines():
        if line.startswith(level + " "):
            cur = line[len(level) + 1:].split()[0]
            out[cur] = []
        elif line.startswith("#") and not line.startswith(level + "#"):
            cur = None
        elif cur:
            out[cur].append(line)
    return {k: "\n".join(v) for k, v in out.items()}


def _pct(s):
    return float(s.strip().rstrip("%"))


def fcr_paper_column(root, heading):
    """{corner: [values of the column headed `heading` on the vectors of PNS-FCR: Flexible Charge Recycling Dynamic Circuit Technique for Low-Power Microprocessors]} from
    reports/fcr.md's zipper tables (tt, ss), the column found by its heading."""
    text = (Path(root) / "reports" / "fcr.md").read_text()
    out = {}
    for corner, body in _sections(text).items():
        rows = _table_rows(body)
        head = next((r for r in rows if heading in r), None)
        if head is None:
            continue
        i = head.index(heading)
        vals = [_pct(r[i].split("/")[0]) for r in rows if "(paper)" in r[0]]
        if vals:
            out[corner] = vals
    return out


def _span(per_corner, unit):
    return ", ".join(f"{k} {min(v):g}..{max(v):g} {unit}" for k, v in per_corner.items())


def fcr_charge_share(root, row):
    """The switch's share of the charge Nn receives in precharge (paper's vectors)."""
    got = fcr_paper_column(root, "share of Nn's / of Np's charge")
    return _span(got, "%"), bool(got) and all(min(v) >= row["limit"] for v in got.values())


def fcr_energy_reduction(root, row):
    """1 - E_cycle(with)/E_cycle(without) of the zipper adder (paper's vectors)."""
    got = fcr_paper_column(root, "measured reduction")
    return _span(got, "%"), bool(got) and all(min(v) > row["limit"] for v in got.values())


def delay_fo4(root, cell, corner="tt"):
    """`cell`'s FO4 figure max(D0-1, D1-0) from its Liberty (reports/delay.md, 'max lib')."""
    text = (Path(root) / "reports" / "delay.md").read_text()
    body = next(b for k, b in _sections(text, "##").items() if f"_{corner}_" in k)
    row = next(r for r in _table_rows(body) if r[0] == cell)
    return float(row[-1])


def anchor_fo4(root, cell):
    """The anchor library's FO4 figure of `cell` (e.g. inv_1), ps."""
    text = (Path(root) / ANCHORS).read_text()
    row = next(r for r in _table_rows(text) if r[0] == cell)
    return float(row[4])


def fo4_against_anchor(root, row):
    ours, theirs = delay_fo4(root, row["cell"]), anchor_fo4(root, row["anchor"])
    return f"{ours:g} ps (anchor {row['anchor']} {theirs:g} ps)", ours <= theirs


def liberty_leakage(root, row):
    """`cell`'s cell_leakage_power (pW) in every committed Liberty file, against `limit`."""
    got = {}
    for lib in sorted((Path(root) / "lib").glob("shtick_hv_*.lib")):
        text = lib.read_text()
        start = text.index(f"cell ({row['cell']})")
        m = re.search(r"cell_leakage_power : ([-+\d.eE]+);", text[start:])
        got[lib.stem.split("_")[2]] = float(m.group(1))
    text = ", ".join(f"{k} {v:.3g} pW" for k, v in got.items())
    return text, bool(got) and all(v <= row["limit"] for v in got.values())


def library_cells(root):
    """Names of the cells of cells/library.list."""
    root = Path(root)
    names = []
    for line in (root / "cells" / "library.list").read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names += re.findall(r"^\.SUBCKT\s+(\S+)", (root / "cells" / line).read_text(),
                                re.M | re.I)
    return names


def cell_in_library(root, row):
    built = row["cell"] in library_cells(root)
    return ("in the library" if built else "not in cells/library.list"), built


def written(root, nodeid):
    """Whether the test `tests/file.py::name` is written."""
    path, _, name = nodeid.partition("::")
    f = Path(root) / path
    return f.exists() and re.search(rf"^\s*def {re.escape(name)}\(", f.read_text(), re.M) is not None


def closing_test_written(root, row):
    """An item to build: it is built when the test that closes it is written (CI runs it)."""
    built = written(root, row["closes"])
    return ("closing test written" if built else "not built"), built


def corpus_cell(root, row):
    """A corpus netlist: met when reports/corpus.md (`make corpus-report`, held equal to a
    fresh build by tests/test_corpus.py) calls it clean."""
    f = Path(root) / "reports" / "corpus.md"
    verdict = "no reports/corpus.md"
    if f.exists():
        for line in f.read_text().splitlines():
            parts = [p.strip() for p in line.strip().strip("|").split("|")]
            if len(parts) == 11 and parts[0] == row["cell"]:
                verdict = parts[-1]
    return verdict, verdict == "clean"


def plan_refusals_within_target(root, row):
    """reports/plan_effort.md (`make bench`): met when no refusal took longer than the
    benchmark's target of one core's CPU seconds."""
    f = Path(root) / "reports" / "plan_effort.md"
    m = re.search(r"(\d+) of (\d+) refusals over the ([\d.]+) s target", f.read_text()) \
        if f.exists() else None
    if not m:
        return "no refusal figure in reports/plan_effort.md", False
    over, total, target = int(m[1]), int(m[2]), float(m[3])
    return f"{over} of {total} refusals over {target:g} s", over == 0 and target <= row["limit"]


def width_against_exhaustive(root, row):
    """reports/plan_effort.md (`make bench`): met when no small cell's plan is wider than the
    row's limit times the narrowest order an exhaustive search finds."""
    f = Path(root) / "reports" / "plan_effort.md"
    m = re.search(r"(\d+) of (\d+) small cells over the ([\d.]+) x target; largest ratio "
                  r"\*\*([\d.]+)\*\* \((\w+)", f.read_text()) if f.exists() else None
    if not m:
        return "no width figure in reports/plan_effort.md", False
    over, total, target, worst, cell = int(m[1]), int(m[2]), float(m[3]), float(m[4]), m[5]
    return (f"{over} of {total} small cells over {target:g} x (largest {worst:g}, {cell})",
            worst <= row["limit"] and target <= row["limit"])


def ci_time_within_limit(root, row):
    """reports/ci.md (`make ci-report`, on 2 cores): met when the recorded `make test` wall
    time is at most the row's limit in seconds."""
    f = Path(root) / "reports" / "ci.md"
    m = re.search(r"wall time: \*\*(\d+) s\*\* on (\d+) cores", f.read_text()) if f.exists() else None
    if not m:
        return "no wall time in reports/ci.md", False
    seconds = int(m[1])
    return f"{seconds} s on {m[2]} cores", seconds <= row["limit"]


MEASURES = {f.__name__: f for f in (fcr_charge_share, fcr_energy_reduction,
                                    fo4_against_anchor, liberty_leakage, cell_in_library,
                                    closing_test_written, corpus_cell,
                                    plan_refusals_within_target, width_against_exhaustive,
                                    ci_time_within_limit)}


def measure(root, row):
    """(measured text, met) of one row."""
    return MEASURES[row["measure"]](root, row)


def render(rows, root=ROOT):
    out = [f"Unmet: {len(rows)} rows ({LIST}; a row leaves only when met or built)", "",
           "| id | what | target | measured | report | closed by |",
           "|---|---|---|---|---|---|"]
    for r in rows:
        got, _ = measure(root, r)
        out.append(f"| {r['id']} | {r['what']} | {r['target']} | {got} | {r['report']} | "
                   f"{r['closes']} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]) if argv else ROOT
    sys.stdout.write(render(load(root), root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
