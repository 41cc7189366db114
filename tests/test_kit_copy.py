"""No kit cell copied: our cells equal no kit cell in Activ, GatPoly and Metal1 (under every
orientation, within the snap tolerance), and the check fires on a kit cell renamed to look
like ours: as drawn, shifted, mirrored or turned, moved by 5 nm, or with one shape nudged by
5 nm (extracted at test time into tmp; no kit file is kept in the repo)."""
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from shtick.netlist.cdl import parse_cdl
from shtick.tech.rules import load_rules, load_tech_lef
from shtick.tech.template import load_template
from shtick.verify.kit_copy import ORIENTATIONS, Copy, compare_to_kit, kit_gds_path, tolerance_dbu

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "cells" / "library.list"


@pytest.fixture(scope="module")
def ours(library):
    """Every library cell's GDS: the session's one build (conftest.py)."""
    return library["dir"]


def kit_cell_as_ours(tmp, kit_name, our_name, shift_um=(0.0, 0.0), orientation=None,
                     nudge_one_um=None, layer="Activ"):
    """tmp/our_name.gds: the kit's cell, flattened, renamed, turned or mirrored by
    `orientation` (a kit_copy.ORIENTATIONS name), moved by shift_um; with nudge_one_um, one
    shape of `layer` (its first) moves by that much more (a near copy)."""
    kit = kdb.Layout()
    kit.read(str(kit_gds_path()))
    lay = kdb.Layout()
    lay.dbu = kit.dbu
    top = lay.create_cell(our_name)
    top.copy_tree(kit.cell(kit_name))
    top.flatten(True)
    if orientation:
        top.transform(ORIENTATIONS[orientation])
    top.transform(kdb.DTrans(*shift_um))
    if nudge_one_um:
        shapes = top.shapes(lay.find_layer(*load_rules().layer(layer)))
        first = next(iter(shapes.each()))
        shapes.transform(first, kdb.DTrans(*nudge_one_um))
    path = tmp / f"{our_name}.gds"
    lay.write(str(path))
    return path


def test_tolerance_is_a_few_grid_steps():
    """From the template and the kit's grid: 2 x 0.005 um, so a 5 nm nudge is within it."""
    grid_nm = round(load_tech_lef()["grid"] * 1000)
    assert tolerance_dbu() == load_template()["kit_copy"]["tolerance_grid_steps"] * grid_nm
    assert grid_nm <= 5 <= tolerance_dbu() <= 4 * grid_nm


def test_our_cells_copy_no_kit_cell(ours):
    """Every library cell (not the row alone), under all 8 orientations, within the
    tolerance: no copy."""
    stats = {}
    t = time.monotonic()
    assert compare_to_kit(ours, stats=stats) == []
    assert stats["ours"] == len(list(ours.glob("*.gds"))) == len(parse_cdl(LIBRARY)) >= 27
    assert stats["kit"] > 50 and stats["orientations"] == 8 and stats["tolerance_nm"] >= 5
    # the same comparison finds one of our cells when it is in the "kit": our cells pass
    # because they differ from the kit's, not because the comparison cannot see them
    same = compare_to_kit(ours, kit_gds=ours / "inv_x2.gds")
    assert [(c.ours, c.kit, c.exact) for c in same] == [("inv_x2", "inv_x2", True)], same
    print(f"\nkit-copy: {stats}, {time.monotonic() - t:.2f} s")


def test_renamed_kit_cell_is_found(tmp_path):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1")
    assert compare_to_kit(gds) == [Copy("inv_x1", "sg13g2_inv_1", "R0", "origin", True)]


def test_shifted_kit_cell_is_found(tmp_path):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1", shift_um=(3.125, -1.47))
    found = compare_to_kit(gds)
    assert [(c.kit, c.orientation, c.alignment, c.exact) for c in found] == \
        [("sg13g2_inv_1", "R0", "bbox_ll", True)]


@pytest.mark.damage(27, 'kit cell mirrored or turned (sg13g2_nand2_1 under MY, MX, R180, M45)',
                    'no-kit-copy comparison (orientations)')
@pytest.mark.parametrize("orientation", ["MY", "MX", "R180", "M45"])
def test_mirrored_kit_cell_is_found(tmp_path, orientation):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_nand2_1", "nand2", orientation=orientation)
    found = compare_to_kit(gds)
    assert [(c.kit, c.exact) for c in found] == [("sg13g2_nand2_1", True)], found
    # found only by turning our cell back: R0 alone sees no copy
    assert found[0].orientation != "R0"


@pytest.mark.damage('27a', 'kit cell moved by 5 nm (one grid step)',
                    'no-kit-copy comparison (alignments)')
@pytest.mark.parametrize("shift", [(0.005, 0.0), (0.0, -0.005), (0.005, 0.005)])
def test_kit_cell_moved_5nm_is_found(tmp_path, shift):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1", shift_um=shift)
    found = compare_to_kit(gds)
    assert [(c.kit, c.exact) for c in found] == [("sg13g2_inv_1", True)], found


@pytest.mark.damage('27b', 'kit cell with one shape nudged by 5 nm (Activ, GatPoly, Metal1)',
                    'no-kit-copy comparison (snap tolerance)')
@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Metal1"])
def test_kit_cell_with_one_shape_nudged_5nm_is_found(tmp_path, layer):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1", nudge_one_um=(0.005, 0),
                           layer=layer)
    found = compare_to_kit(gds)
    assert [(c.kit, c.exact) for c in found] == [("sg13g2_inv_1", False)], found
    # the plain XOR (no tolerance) would have let it through
    assert compare_to_kit(gds, tol=0) == []


@pytest.mark.damage('27c', 'kit cell mirrored, moved and with one shape nudged by 5 nm',
                    'no-kit-copy comparison (orientations, alignments, snap tolerance)')
def test_mirrored_moved_nudged_kit_cell_is_found(tmp_path):
    gds = kit_cell_as_ours(tmp_path, "sg13g2_nand2_1", "nand2", orientation="MY",
                           shift_um=(1.005, 0.48), nudge_one_um=(0, 0.005), layer="Metal1")
    found = compare_to_kit(gds)
    assert [(c.kit, c.exact) for c in found] == [("sg13g2_nand2_1", False)], found


@pytest.mark.gate('kit-copy snap tolerance', '2 grid steps (10 nm)', 'one Activ shape nudged '
                  'by the tolerance', 'fail')
def test_nudge_at_the_tolerance_is_a_copy(tmp_path):
    tol_um = tolerance_dbu() / 1000
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1", nudge_one_um=(tol_um, 0))
    assert [c.kit for c in compare_to_kit(gds)] == ["sg13g2_inv_1"]


@pytest.mark.gate('kit-copy snap tolerance', '2 grid steps (10 nm)', 'one Activ shape nudged '
                  'one grid step past the tolerance', 'pass')
def test_nudge_past_the_tolerance_is_not_a_copy(tmp_path):
    """The comparison, not the pre-filter, decides: the near copy passes the pre-filter
    (its areas and bbox sizes are within the bounds) and is compared, and differs."""
    step_um = load_tech_lef()["grid"]
    tol_um = tolerance_dbu() / 1000
    gds = kit_cell_as_ours(tmp_path, "sg13g2_inv_1", "inv_x1",
                           nudge_one_um=(tol_um + step_um, 0))
    stats = {}
    assert compare_to_kit(gds, stats=stats) == []
    assert stats["prefilter_passed"] > 0 and stats["candidate_alignments"] > 0


def test_cli_exit_codes(ours, tmp_path):
    def run(path):
        return subprocess.run([sys.executable, "-m", "shtick.verify.kit_copy", str(path)],
                              cwd=ROOT, capture_output=True, text=True)

    clean = run(ours)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    copy_dir = tmp_path / "lib"
    copy_dir.mkdir()
    kit_cell_as_ours(copy_dir, "sg13g2_inv_1", "inv_x1", shift_um=(0.48, 0.0), orientation="MY")
    copied = run(copy_dir)
    assert copied.returncode == 1 and "COPY: inv_x1 equals kit cell sg13g2_inv_1 exactly" \
        in copied.stdout, copied.stdout + copied.stderr
