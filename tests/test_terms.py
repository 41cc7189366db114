"""The project speaks in its own terms, and the product holds no planted bug.

- No tracked file names an issue by its number or the specification by its old name (a
  limit is the specification's, cited by its section and words; tests/fixtures holds copies
  of files from elsewhere).
- shtick/ defines no damage function and no damaged variant: every bug planted to prove a
  check is a patch a test applies to a copy (tests/fcr_damage.py, tests/test_*.py)."""
import ast
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def tracked():
    out = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    return [ROOT / p for p in out.stdout.splitlines()]


def words_out_of_terms(files, root=ROOT):
    """(file, line, text) of every issue number or old name of the specification outside
    tests/fixtures (the patterns are built from parts, so this file holds none of them)."""
    bad = []
    old = "bri" + "ef"
    pat = re.compile("[Ii]ssue" + r" [0-9]|the " + old + "|" + old + r"\.md|" + old + " =", re.I)
    for f in files:
        if "tests/fixtures/" in str(f) or not f.is_file():
            continue
        try:
            text = f.read_text()
        except UnicodeDecodeError:
            continue
        for n, line in enumerate(text.splitlines(), 1):
            if pat.search(line):
                bad.append((str(f.relative_to(root)), n, line.strip()))
    return bad


def test_no_tracked_file_names_an_issue_or_the_old_name():
    assert words_out_of_terms(tracked()) == []


def test_an_issue_number_in_a_copy_is_found(tmp_path):
    f = tmp_path / "note.md"
    line = "Target (" + "issue" + " 5): 2 GHz"
    f.write_text(line + "\n")
    assert words_out_of_terms([f], tmp_path) == [("note.md", 1, line)]


def planted(tree_root):
    """Functions or constants under tree_root whose names say they damage or break output."""
    bad = []
    for f in sorted(Path(tree_root).rglob("*.py")):
        for node in ast.walk(ast.parse(f.read_text())):
            name = getattr(node, "name", None) or (node.id if isinstance(node, ast.Name) else None)
            if name and re.search(r"damage|clkgated|clk_gated|broken|planted", name, re.I):
                bad.append((f.name, name))
            if isinstance(node, ast.Constant) and isinstance(node.value, str) \
                    and node.value in ("clkgated", "damaged"):
                bad.append((f.name, node.value))
    return bad


def test_the_product_holds_no_damage_function_or_variant():
    assert planted(ROOT / "shtick") == []


def test_a_damage_function_in_a_copy_of_the_product_is_found(tmp_path):
    (tmp_path / "zipper.py").write_text('VARIANTS = ("fcr", "nofcr", "clkgated")\n\n'
                                        "def damage_plan(plan):\n    return plan\n")
    assert sorted(planted(tmp_path)) == [("zipper.py", "clkgated"), ("zipper.py", "damage_plan")]
