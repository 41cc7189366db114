"""No kit cell copied: every shtick cell against every cell of the kit's standard-cell GDS.

For each (our cell, kit cell) pair the flattened, merged Activ, GatPoly and Metal1 are
compared (klayout.db Regions) under every orientation of our cell and each alignment:
  orientations  the 8 of rotation and mirror (R0, R90, R180, R270 and the mirrors MX, MY,
                M45, M135), so a flipped or rotated copy is found as well as one as drawn;
  alignments    "origin"    (R0 only) both cells as drawn, origins on each other;
                "bbox_ll"   lower-left corners of the cells' bounding boxes on each other;
                "bbox_c"    centres of the cells' bounding boxes on each other;
                "layers_ll" / "layers_ur"  lower-left / upper-right corners of the bounding
                            boxes of the three compared layers on each other.
                A copy moved as a whole is aligned exactly by each bbox anchor; a copy with
                some shapes nudged is aligned exactly by an anchor the nudges did not move
                (the cell's outline, set by its other layers, or one corner of the compared
                layers).
A pair is a COPY when, per layer, each cell's shapes lie within the snap tolerance of the
other's: (A - B sized by tol) and (B - A sized by tol) are both empty, i.e. every edge moved
by at most tol (tol 0 is the plain XOR). The tolerance is `kit_copy.tolerance_grid_steps`
of the template times the kit's manufacturing grid (tech LEF): a kit cell with a shape (or
a layer, or the whole cell) nudged by a few grid steps is still a copy.

Per layer, the bounding-box sizes and areas only decide which comparisons to run (neither
changes under a translation; a 90-degree turn swaps width and height): within tol each
bbox side moves by at most tol, and the area by at most tol x perimeter + 4 tol^2 per
polygon, so the pre-filter never drops a pair the comparison would call a copy.

    python -m shtick.verify.kit_copy BUILD_DIR [--kit-gds GDS]   # exit 1 when a copy is found
"""
import argparse
import sys
import time
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb

from shtick.tech.rules import kit_dir, load_rules, load_tech_lef
from shtick.tech.template import load_template

LAYERS = ("Activ", "GatPoly", "Metal1")
DBU = 0.001  # common grid (um) every layout is brought onto
ORIENTATIONS = {"R0": kdb.Trans.R0, "R90": kdb.Trans.R90, "R180": kdb.Trans.R180,
                "R270": kdb.Trans.R270, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90,
                "M45": kdb.Trans.M45, "M135": kdb.Trans.M135}

Copy = namedtuple("Copy", "ours kit orientation alignment exact")


def kit_gds_path(pdk_root=None):
    return kit_dir(pdk_root) / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def tolerance_dbu(template=None, tech_lef=None):
    """The snap tolerance in DBU (nm): template kit_copy.tolerance_grid_steps x the kit's
    manufacturing grid."""
    t = template or load_template()
    grid = (tech_lef or load_tech_lef())["grid"]
    return round(t["kit_copy"]["tolerance_grid_steps"] * grid / DBU)


class Shapes:
    """One cell's flattened, merged compared layers, on the common DBU grid, in one
    orientation."""

    def __init__(self, name, regions, cell_box, orientation="R0", tol=0):
        self.name, self.orientation, self.tol = name, orientation, tol
        self.regions = [r.merged() for r in regions]
        self.cell_box = cell_box
        self.box = kdb.Box()
        for r in self.regions:
            self.box += r.bbox()
        self.boxes = [r.bbox() for r in self.regions]
        self.stats = [(r.area(), r.perimeter(), r.count()) for r in self.regions]
        self._sized = None

    @classmethod
    def of_cell(cls, layout, cell, layer_numbers, tol):
        mag = kdb.ICplxTrans(layout.dbu / DBU)
        regions = []
        for ln, dt in layer_numbers:
            li = layout.find_layer(ln, dt)
            r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
            regions.append(r.transformed(mag))
        return cls(cell.name, regions, cell.bbox().transformed(mag), "R0", tol)

    def oriented(self, name):
        t = ORIENTATIONS[name]
        return Shapes(self.name, [r.transformed(t) for r in self.regions],
                      self.cell_box.transformed(t), name, self.tol)

    def sized(self):
        """Per layer, the region grown by the tolerance (cached)."""
        if self._sized is None:
            self._sized = [r.sized(self.tol) if self.tol else r for r in self.regions]
        return self._sized

    def may_equal(self, other):
        """The pre-filter: could the comparison within tol find these equal?"""
        t = self.tol
        for b1, b2, (a1, p1, n1), (a2, p2, n2) in zip(self.boxes, other.boxes, self.stats,
                                                     other.stats):
            if b1.empty() != b2.empty():
                return False
            if b1.empty():
                continue
            if abs(b1.width() - b2.width()) > 2 * t or abs(b1.height() - b2.height()) > 2 * t:
                return False
            if abs(a1 - a2) > t * max(p1, p2) + 4 * t * t * max(n1, n2):
                return False
        return True

    def shifts_to(self, other):
        """{alignment: displacement moving self onto other} (duplicates dropped)."""
        cand = {
            "origin": kdb.Vector(0, 0) if self.orientation == "R0" else None,
            "bbox_ll": other.cell_box.p1 - self.cell_box.p1,
            "bbox_c": other.cell_box.center() - self.cell_box.center(),
            "layers_ll": other.box.p1 - self.box.p1,
            "layers_ur": other.box.p2 - self.box.p2,
        }
        out, seen = {}, set()
        for name, v in cand.items():
            if v is not None and (v.x, v.y) not in seen:
                seen.add((v.x, v.y))
                out[name] = v
        return out

    def equal_to(self, other, shift):
        """None when the moved shapes differ from other's by more than tol on some layer;
        else True when they are identical (empty XOR), False when equal within tol."""
        t, tol = kdb.Trans(shift), self.tol
        for b1, b2 in zip(self.boxes, other.boxes):
            # cheap: the moved layer bbox must land on the other's, within tol
            if b1.empty():
                continue
            m = b1.transformed(t)
            if max(abs(m.left - b2.left), abs(m.right - b2.right), abs(m.bottom - b2.bottom),
                   abs(m.top - b2.top)) > tol:
                return None
        moved = [r.transformed(t) for r in self.regions]
        if all((a ^ b).is_empty() for a, b in zip(moved, other.regions)):
            return True
        if not tol:
            return None
        grown = [r.transformed(t) for r in self.sized()]
        if all((a - gb).is_empty() and (b - ga).is_empty()
               for a, b, ga, gb in zip(moved, other.regions, grown, other.sized())):
            return False
        return None


def load_cells(gds, layer_numbers, top_only, tol):
    layout = kdb.Layout()
    layout.read(str(gds))
    cells = layout.top_cells() if top_only else list(layout.each_cell())
    return [Shapes.of_cell(layout, c, layer_numbers, tol) for c in cells]


def _our_gds(paths_or_dir):
    if isinstance(paths_or_dir, (str, Path)):
        paths_or_dir = [paths_or_dir]
    out = []
    for p in map(Path, paths_or_dir):
        out += sorted(p.glob("*.gds")) if p.is_dir() else [p]
    return out


def compare_to_kit(our_gds_paths_or_dir, kit_gds=None, stats=None, tol=None):
    """[Copy(our_cell, kit_cell, orientation, alignment, exact)] of the pairs found equal
    (one per pair: the first orientation and alignment that matches exactly, else the first
    that matches within tol); [] means no kit cell
    was copied. `tol` (DBU, nm) defaults to tolerance_dbu(). `stats`, if a dict, receives
    counts and timings."""
    t0 = time.monotonic()
    tol = tolerance_dbu() if tol is None else tol
    rules = load_rules()
    numbers = [rules.layer(name) for name in LAYERS]
    kit = load_cells(kit_gds or kit_gds_path(), numbers, top_only=False, tol=tol)
    ours = [s for gds in _our_gds(our_gds_paths_or_dir)
            for s in load_cells(gds, numbers, True, tol)]
    t1 = time.monotonic()
    found, runs, passed = [], 0, 0
    for o in ours:
        turned = [o.oriented(name) for name in ORIENTATIONS]
        for k in kit:
            hit = None          # an exact match wins over one within tol
            for ot in turned:
                if not ot.may_equal(k):
                    continue
                passed += 1
                for alignment, shift in ot.shifts_to(k).items():
                    runs += 1
                    exact = ot.equal_to(k, shift)
                    if exact is not None and (hit is None or exact):
                        hit = Copy(o.name, k.name, ot.orientation, alignment, exact)
                    if exact:
                        break
                if hit and hit.exact:
                    break
            if hit:
                found.append(hit)
    if stats is not None:
        stats.update(ours=len(ours), kit=len(kit), pairs=len(ours) * len(kit),
                     orientations=len(ORIENTATIONS), tolerance_nm=tol * DBU * 1000,
                     prefilter_passed=passed, candidate_alignments=runs, load_s=t1 - t0,
                     compare_s=time.monotonic() - t1)
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m shtick.verify.kit_copy", description=__doc__
                                 .split("\n")[0])
    ap.add_argument("build_dir", nargs="+", help="directory of CELL.gds files, or GDS files")
    ap.add_argument("--kit-gds", help="kit GDS (default: the kit's sg13g2_stdcell.gds)")
    a = ap.parse_args(argv)
    stats = {}
    found = compare_to_kit(a.build_dir, a.kit_gds, stats)
    for c in found:
        how = "exactly" if c.exact else f"within {stats['tolerance_nm']:g} nm"
        print(f"COPY: {c.ours} equals kit cell {c.kit} {how} (Activ, GatPoly, Metal1; "
              f"{c.orientation}, {c.alignment})")
    print(f"kit-copy: {stats['ours']} cells x {stats['kit']} kit cells x "
          f"{stats['orientations']} orientations, tolerance {stats['tolerance_nm']:g} nm, "
          f"{stats['prefilter_passed']} past the pre-filter, {stats['candidate_alignments']} "
          f"alignments compared, {len(found)} copies; "
          f"{stats['load_s'] + stats['compare_s']:.2f} s")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
