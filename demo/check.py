"""Kit DRC and kit LVS of a merged block GDS; writes BLOCK.check.json and exits 1 unless clean.

    python demo/check.py build/demo/row_block build/demo/cells.cdl
        (expects STEM.gds, STEM.cdl and lvs_gds/TOP.gds beside them; see merge_gds.py)

DRC runs on the merged GDS, LVS on its copy without the cells' own texts (merge_gds.py says
why).
LVS compares against the block CDL from OpenROAD's write_cdl, preceded by the cells' own
hand-written CDL (the library's CDL files, concatenated by demo.mk), since write_cdl -masters only names the masters.
"""
import json
import sys
import time
from pathlib import Path

from shtick.verify.kit_drc import run_drc
from shtick.verify.kit_lvs import run_lvs

ROOT = Path(__file__).resolve().parent.parent


def main(stem, cells_cdl=ROOT / "cells" / "row.cdl"):
    stem = Path(stem)
    top = stem.name
    gds = stem.with_suffix(".gds")
    lvs_cdl = stem.with_suffix(".lvs.cdl")
    lvs_cdl.write_text(Path(cells_cdl).read_text() + "\n" + stem.with_suffix(".cdl").read_text())
    t0 = time.time()
    drc = run_drc(gds, top, stem.parent / f"drc_{top}")
    t1 = time.time()
    lvs = run_lvs(stem.parent / "lvs_gds" / f"{top}.gds", lvs_cdl, top, stem.parent / f"lvs_{top}")
    t2 = time.time()
    res = {"top": top, "drc_errors": drc["errors"], "drc_ok": drc["ok"], "drc_log": drc["log"],
           "drc_seconds": round(t1 - t0, 1), "lvs_match": lvs["match"],
           "lvs_summary": lvs["summary"], "lvs_log": lvs["log"], "lvs_seconds": round(t2 - t1, 1)}
    stem.with_suffix(".check.json").write_text(json.dumps(res, indent=1) + "\n")
    print(json.dumps(res, indent=1))
    return 0 if drc["ok"] and lvs["match"] else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
