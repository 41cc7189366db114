"""No kit cell copied: every shtick cell against every cell of the kit's standard-cell GDS.

For each (our cell, kit cell) pair the flattened Activ, GatPoly and Metal1 are XOR-ed
(klayout.db Region ^) under each alignment:
  "origin"    both cells as drawn, origins on each other;
  "bbox_ll"   lower-left corners of the cells' bounding boxes on each other;
  "bbox_c"    centres of the cells' bounding boxes on each other;
  "layers_ll" lower-left corners of the bounding boxes of the three compared layers (the
              best alignment of the compared shapes: any translation that makes them equal
              puts these corners on each other, whatever other layers a copy adds).
A pair is EQUAL when all three XORs are empty. Layer areas and bounding-box sizes only
decide which XORs to run (a translation changes neither); the verdict is the XOR.

    python -m shtick.verify.kit_copy BUILD_DIR [--kit-gds GDS]   # exit 1 when a copy is found
"""
import argparse
import sys
import time
from pathlib import Path

import klayout.db as kdb

from shtick.tech.rules import kit_dir, load_rules

LAYERS = ("Activ", "GatPoly", "Metal1")
DBU = 0.001  # common grid (um) every layout is brought onto


def kit_gds_path(pdk_root=None):
    return kit_dir(pdk_root) / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


class Shapes:
    """One cell's flattened, merged compared layers, on the common DBU grid."""

    def __init__(self, layout, cell, layer_numbers):
        mag = kdb.ICplxTrans(layout.dbu / DBU)
        self.name = cell.name
        self.regions = []
        for ln, dt in layer_numbers:
            li = layout.find_layer(ln, dt)
            r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
            self.regions.append(r.transformed(mag).merged())
        self.cell_box = cell.bbox().transformed(mag)
        self.box = kdb.Box()
        for r in self.regions:
            self.box += r.bbox()
        # translation-invariant signature: per layer, area and bbox size
        self.key = tuple((r.area(), r.bbox().width(), r.bbox().height()) if not r.is_empty()
                         else (0, 0, 0) for r in self.regions)

    def shifts_to(self, other):
        """{alignment: displacement moving self onto other} (duplicates dropped)."""
        cand = {
            "origin": kdb.Vector(0, 0),
            "bbox_ll": other.cell_box.p1 - self.cell_box.p1,
            "bbox_c": other.cell_box.center() - self.cell_box.center(),
            "layers_ll": other.box.p1 - self.box.p1,
        }
        out, seen = {}, set()
        for name, v in cand.items():
            if (v.x, v.y) not in seen:
                seen.add((v.x, v.y))
                out[name] = v
        return out

    def equal_to(self, other, shift):
        t = kdb.Trans(shift)
        for mine, theirs in zip(self.regions, other.regions):
            # cheap: the moved layer bbox must land on the other's before the XOR is worth it
            if mine.bbox().transformed(t) != theirs.bbox():
                return False
        return all((mine.transformed(t) ^ theirs).is_empty()
                   for mine, theirs in zip(self.regions, other.regions))


def load_cells(gds, layer_numbers, top_only):
    layout = kdb.Layout()
    layout.read(str(gds))
    cells = layout.top_cells() if top_only else list(layout.each_cell())
    return [Shapes(layout, c, layer_numbers) for c in cells]


def _our_gds(paths_or_dir):
    if isinstance(paths_or_dir, (str, Path)):
        paths_or_dir = [paths_or_dir]
    out = []
    for p in map(Path, paths_or_dir):
        out += sorted(p.glob("*.gds")) if p.is_dir() else [p]
    return out


def compare_to_kit(our_gds_paths_or_dir, kit_gds=None, stats=None):
    """[(our_cell, kit_cell, alignment)] of EQUAL pairs; [] means no kit cell was copied.
    `stats`, if a dict, receives counts and timings."""
    t0 = time.monotonic()
    rules = load_rules()
    numbers = [rules.layer(name) for name in LAYERS]
    kit = load_cells(kit_gds or kit_gds_path(), numbers, top_only=False)
    ours = [s for gds in _our_gds(our_gds_paths_or_dir) for s in load_cells(gds, numbers, True)]
    t1 = time.monotonic()
    by_key = {}
    for k in kit:
        by_key.setdefault(k.key, []).append(k)
    equal, xors = [], 0
    for o in ours:
        for k in by_key.get(o.key, []):
            for alignment, shift in o.shifts_to(k).items():
                xors += 1
                if o.equal_to(k, shift):
                    equal.append((o.name, k.name, alignment))
    if stats is not None:
        stats.update(ours=len(ours), kit=len(kit), pairs=len(ours) * len(kit),
                     candidate_alignments=xors, load_s=t1 - t0,
                     compare_s=time.monotonic() - t1)
    return equal


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m shtick.verify.kit_copy", description=__doc__
                                 .split("\n")[0])
    ap.add_argument("build_dir", nargs="+", help="directory of CELL.gds files, or GDS files")
    ap.add_argument("--kit-gds", help="kit GDS (default: the kit's sg13g2_stdcell.gds)")
    a = ap.parse_args(argv)
    stats = {}
    pairs = compare_to_kit(a.build_dir, a.kit_gds, stats)
    for ours, kit, alignment in pairs:
        print(f"COPY: {ours} equals kit cell {kit} (Activ, GatPoly, Metal1; {alignment})")
    print(f"kit-copy: {stats['ours']} cells x {stats['kit']} kit cells, "
          f"{stats['candidate_alignments']} alignments XOR-ed after the pre-filter, "
          f"{len(pairs)} equal pair(s); {stats['load_s'] + stats['compare_s']:.2f} s")
    return 1 if pairs else 0


if __name__ == "__main__":
    sys.exit(main())
