"""No kit cell copied: our cells equal no kit cell in Activ, GatPoly and Metal1, and the check
fires on a kit cell renamed to look like ours, as drawn or shifted (extracted at test time
into tmp; no kit file is kept in the repo)."""
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from shtick.build import build
from shtick.verify.kit_copy import compare_to_kit, kit_gds_path

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit_copy_lib")
    build(str(ROOT / "cells" / "row.cdl"), str(out), verify=False)
    return out


def kit_cell_as_ours(tmp, kit_name, our_name, shift_um=(0.0, 0.0), nudge_activ_um=None):
    """tmp/our_name.gds: the kit's cell, flattened, renamed, moved by shift_um; with
    nudge_activ_um, its Activ alone moves by that much more (a near copy)."""
    kit = kdb.Layout()
    kit.read(str(kit_gds_path()))
    lay = kdb.Layout()
    lay.dbu = kit.dbu
    top = lay.create_cell(our_name)
    top.copy_tree(kit.cell(kit_name))
    top.flatten(True)
    top.transform(kdb.DTrans(*shift_um))
    if nudge_activ_um:
        li = lay.find_layer(1, 0)
        top.shapes(li).transform(kdb.DTrans(*nudge_activ_um))
    path = tmp / f"{our_name}.gds"
    lay.write(str(path))
    return path


def test_our_cells_copy_no_kit_cell(ours):
    stats = {}
    t = time.monotonic()
    assert compare_to_kit(ours, stats=stats) == []
    assert stats["ours"] == len(list(ours.glob("*.gds"))) >= 10 and stats["kit"] > 50
    print(f"\nkit-copy: {stats}, {time.monotonic() - t:.2f} s")


def test_renamed_kit_cell_is_found(tmp_path):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1")
    assert ("inv_x1", "sg13g2_inv_1", "origin") in compare_to_kit(gds)


def test_shifted_kit_cell_is_found(tmp_path):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1", shift_um=(3.125, -1.47))
    found = compare_to_kit(gds)
    assert ("inv_x1", "sg13g2_inv_1", "bbox_ll") in found
    assert all(alignment != "origin" for _, _, alignment in found)


def test_near_copy_is_not_equal(tmp_path):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1", nudge_activ_um=(0.005, 0))
    assert compare_to_kit(gds) == []


def test_xor_decides_when_the_prefilter_passes(tmp_path):
    """Mirrored, the kit cell keeps its layer areas and bbox sizes, so XORs run; they differ."""
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1")
    lay = kdb.Layout()
    lay.read(str(gds))
    lay.top_cell().transform(kdb.Trans(kdb.Trans.M90))
    lay.write(str(gds))
    stats = {}
    assert compare_to_kit(gds, stats=stats) == []
    assert stats["candidate_alignments"] > 0


def test_cli_exit_codes(ours, tmp_path):
    def run(path):
        return subprocess.run([sys.executable, "-m", "shtick.verify.kit_copy", str(path)],
                              cwd=ROOT, capture_output=True, text=True)

    clean = run(ours)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    copy_dir = tmp_path / "lib"
    copy_dir.mkdir()
    kit_cell_as_ours(copy_dir, "sg13g2_inv_1", "inv_x1", shift_um=(0.48, 0.0))
    copied = run(copy_dir)
    assert copied.returncode == 1 and "COPY: inv_x1 equals kit cell sg13g2_inv_1" in copied.stdout
