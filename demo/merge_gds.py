"""Merge a routed DEF with the shtick cell GDS into one stream (run under `klayout -zz -r`).

    klayout -zz -r demo/merge_gds.py -rd def=BLOCK.def -rd top=BLOCK -rd out=BLOCK.gds \
        -rd gds="build/lib/inv_x1.gds ..." -rd lefs="tech.lef lib/shtick_hv.lef" -rd map=sg13g2.map \
        [-rd lvs_out=lvs_gds/BLOCK.gds]

The DEF is read with the kit's tech LEF, our LEF and the kit's LEF/DEF layer map
(libs.tech/klayout/tech/sg13g2.map: metals, vias, pins, pin names on METAL.text). The
abstract cells the reader makes from our LEF are emptied and filled from our cell GDS (the
same names), then the block's tree alone is written. Exit 1 when a used cell has no GDS.

lvs_out: the same layout without the texts inside the library cells, for the kit's LVS. Its
flat extraction promotes every cell's pin label to the block, so the net from a cell's
output X to the block port y[2] is named "X,y[2]" and the strict port check (top-level
ports must carry the schematic's names) fails although the netlists compare equal. The
comparison itself (devices and connectivity) is unchanged; the block's own port labels stay.
"""
import os
import sys

import pya

g = globals()
def_path, top, out = g["def"], g["top"], g["out"]
gds_files = g["gds"].split()
lefs = g["lefs"].split()

opts = pya.LoadLayoutOptions()
cfg = opts.lefdef_config
cfg.map_file = g["map"]
cfg.lef_files = lefs
cfg.read_lef_with_def = False
cfg.produce_cell_outlines = False      # prBoundary comes from our cells
layout = pya.Layout()
layout.read(def_path, opts)
top_idx = layout.cell(top).cell_index()
abstract = []
for c in layout.each_cell():
    if c.cell_index() != top_idx and not c.name.startswith("VIA"):
        abstract.append(c.name)
        c.clear()
for f in gds_files:
    layout.read(f)

merged = pya.Layout()
merged.dbu = layout.dbu
new_top = merged.create_cell(top)
new_top.copy_tree(layout.cell(top))
missing = [c.name for c in merged.each_cell()
           if c.name in abstract and c.is_empty() and not c.name.startswith("VIA")]
# cells with no shapes at all are legitimate only if their GDS is empty, which ours never is
if missing:
    print(f"merge_gds: no GDS for cells {sorted(missing)}", file=sys.stderr)
    sys.exit(1)
opt = pya.SaveLayoutOptions()
opt.write_context_info = False
opt.gds2_write_timestamps = False
merged.write(out, opt)
print(f"merge_gds: wrote {out} ({merged.cells()} cells)")

lvs_out = g.get("lvs_out")
if lvs_out:
    removed = 0
    for c in merged.each_cell():
        if c.cell_index() == new_top.cell_index():
            continue
        for li in merged.layer_indexes():
            texts = [s for s in c.shapes(li).each(pya.Shapes.STexts)]
            removed += len(texts)
            for s in texts:
                c.shapes(li).erase(s)
    os.makedirs(os.path.dirname(os.path.abspath(lvs_out)), exist_ok=True)
    merged.write(lvs_out, opt)
    print(f"merge_gds: wrote {lvs_out} ({removed} cell texts removed)")
