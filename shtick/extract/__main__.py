"""python -m shtick.extract {lvs,pex} BUILD_DIR NETLIST [--jobs N]

lvs: Magic + netgen LVS of every cell of NETLIST built in BUILD_DIR (exit 1 on a mismatch).
pex: BUILD_DIR/pex/CELL.pex.spice and CELL.pex.json for every cell with devices.
"""
import argparse
import sys
from pathlib import Path

from shtick.extract import magic_lvs_many, pex_netlist
from shtick.netlist.cdl import parse_cdl


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m shtick.extract")
    ap.add_argument("what", choices=["lvs", "pex"])
    ap.add_argument("build_dir")
    ap.add_argument("netlist")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    cells = parse_cdl(a.netlist)
    if a.what == "lvs":
        res = magic_lvs_many(a.build_dir, [c.name for c in cells], a.jobs)
        for c, r in res.items():
            verdict = "match" if r["match"] else \
                "PROPERTY ERRORS" if r["property_errors"] else "MISMATCH"
            print(f"{c:12s} {verdict:16s} {r['log']}")
        return 0 if all(r["match"] for r in res.values()) else 1
    for c in cells:
        if c.devices:
            path, caps = pex_netlist(a.build_dir, c.name, Path(a.build_dir) / "pex" / f"{c.name}.pex.spice")
            print(f"{c.name:12s} {path}  " + " ".join(f"{n}={v:.3f}fF" for n, v in caps.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
