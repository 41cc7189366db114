"""Kit DRC/LVS wrappers, checked against the kit's own sg13g2_inv_1 (copied to tmp at run time)."""
import os
import subprocess
import time

import pytest

from shtick.verify.kit_drc import KIT_PYTHON, PDK_ROOT, by_placement, kit_env, run_drc
from shtick.verify.kit_lvs import run_lvs, run_lvs_many

pytestmark = pytest.mark.kit
LIB = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELL = "sg13g2_inv_1"
# Metal1 strip 0.10 um right of the inverter's output M1 (x 0.855..1.085): M1.b needs 0.18.
# 0.16 x 0.7 um keeps it above M1.d min area, so M1.b is the only new error.
BAD_BOX = (1185, 1400, 1345, 2100)  # dbu (1 nm)

# Runs under the kit's python (klayout.db is not importable here).
_BUILD = r"""
import sys, klayout.db as db
src, out, mode = sys.argv[1:4]
ly = db.Layout(); ly.read(src)
inv = ly.cell("%(cell)s")
for c in [c.cell_index() for c in ly.each_cell()]:
    if c != inv.cell_index() and c not in inv.called_cells():
        ly.delete_cell(c)
bad = ly.create_cell("inv_bad"); bad.copy_shapes(inv)
bad.shapes(ly.layer(8, 0)).insert(db.Box(*%(box)r))
if mode == "bad":
    inv.clear(); inv.copy_shapes(bad)
if mode == "batch":
    top = ly.create_cell("SHTICK_DRC_BATCH")
    top.insert(db.CellInstArray(inv.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(bad.cell_index(), db.Trans(5000, 0)))
else:
    bad.delete()
ly.write(out)
""" % {"cell": CELL, "box": BAD_BOX}


def _gds(tmp_path, mode):
    script = tmp_path / "build.py"
    script.write_text(_BUILD)
    out = tmp_path / f"{mode}.gds"
    subprocess.run([KIT_PYTHON, str(script), os.path.join(LIB, "gds/sg13g2_stdcell.gds"),
                    str(out), mode], check=True, env=kit_env())
    return out


def _cdl(tmp_path, name, edit=lambda s: s):
    lines, keep = [], False
    for line in open(os.path.join(LIB, "cdl/sg13g2_stdcell.cdl")):
        keep = keep or line.upper().startswith(f".SUBCKT {CELL.upper()} ")
        if keep:
            lines.append(line)
            if line.upper().startswith(".ENDS"):
                break
    path = tmp_path / name
    path.write_text(edit("".join(lines)))
    return path


@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    """One kit DRC run (a run costs about a minute whatever it checks) over a batch of the
    kit's inverter and a copy with one Metal1 strip too near, placed apart: run_drc's own
    result and its markers attributed to the two as drc_by_cell does (by_placement)."""
    tmp = tmp_path_factory.mktemp("drc_batch")
    gds = _gds(tmp, "batch")
    # inverter bbox is (-0.24,-0.22)..(1.68,4.17); the damaged copy sits 5 um to the right
    places = [("clean", (-0.3, -0.3, 1.7, 4.2)), ("bad", (4.7, -0.3, 6.7, 4.2))]
    run = run_drc(gds, "SHTICK_DRC_BATCH", tmp / "drc")
    return {"run": run, "by_cell": by_placement(run["markers"], places)}


def test_drc_clean_inverter(batch):
    assert batch["by_cell"]["clean"] == {}, batch["by_cell"]


def test_drc_damaged_inverter(batch):
    res = batch["run"]
    assert not res["ok"]
    assert res["errors"].get("M1.b", 0) >= 1, res["errors"]
    assert any(r == "M1.b" for r, _ in res["markers"])


def test_drc_by_cell_attributes_to_damaged_copy(batch):
    res = batch["by_cell"]
    assert res["bad"].get("M1.b", 0) >= 1, res
    assert "<unplaced>" not in res
    assert set(res["bad"]) == set(batch["run"]["errors"])    # every rule the run found


def test_lvs_inverter(tmp_path):
    gds = _gds(tmp_path, "clean")
    good = _cdl(tmp_path, "good.cdl")
    bad = _cdl(tmp_path, "bad.cdl", lambda s: s.replace("w=740.00n", "w=800.00n"))
    assert "w=800.00n" in bad.read_text()
    t = time.time()
    ok = run_lvs(gds, good, CELL, tmp_path / "lvs_one")
    print(f"LVS one cell: {time.time() - t:.1f} s")
    assert ok["match"], ok["summary"]
    res = run_lvs_many([(gds, good, CELL, tmp_path / "lvs_good"),
                        (gds, bad, CELL, tmp_path / "lvs_bad")], max_workers=2)
    assert [r["match"] for r in res] == [True, False], [r["summary"] for r in res]


def test_runner_failure_of_one_table_is_caught():
    """run_drc.py merges the tables that ran and only logs a table whose KLayout died; such a
    log line must make the run incomplete, a normal log must not."""
    from shtick.verify.kit_drc import kit_run_failures
    bad = ("16-Dec-2026 12:24:41 | ERROR   | sg13g2_maximal generated an exception: "
           "Command 'klayout -b -r ...' returned non-zero exit status 1.\n")
    good = "16-Dec-2026 12:25:15 | INFO    | Completed running Sg13g2_maximal checks.\n"
    assert kit_run_failures(bad) == ["sg13g2_maximal"]
    assert kit_run_failures(good) == []


@pytest.mark.parametrize("content,words", [
    (b"not a stream file", "cannot be read as a layout"),
    (None, "holds no cell " + CELL),
])
def test_drc_of_unreadable_gds_is_an_error_naming_the_cell(tmp_path, content, words):
    """A file that is not a layout, or one without the cell, is refused naming the cell
    before the kit's runner starts (no run directory is made)."""
    gds = tmp_path / "broken.gds"
    if content is None:
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.create_cell("other")
        ly.write(str(gds))
    else:
        gds.write_bytes(content)
    with pytest.raises(RuntimeError, match=CELL + ".*" + words):
        run_drc(gds, CELL, tmp_path / "drc")
    assert not (tmp_path / "drc").exists()
