"""The one shared build of cells/dynamic.cdl (kit DRC + LVS) and its parasitic netlists.

Every FCR step reads the same build directory (default build/fcr): it is built once, when
its build.json is missing or older than the netlist, and reused otherwise.

Extraction is shtick.extract.pex.pex_netlist on the build's own verify GDS. (An earlier
version stripped the TEXT (63/0) labels first, because a dynamic node that is also a pin
was labelled twice and Magic's flatten-and-rename step then lost the DN/DP pins; the
planner no longer writes a TEXT label for such a node, and pex_netlist fails if any CDL pin
has no label in the extraction, so the workaround is gone.)
"""
import json
from pathlib import Path

from shtick.build import build

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "cells" / "dynamic.cdl"
DEFAULT_BUILD = ROOT / "build" / "fcr"


def ensure_build(out=DEFAULT_BUILD, netlist=NETLIST):
    """Build `netlist` into `out` unless a clean build newer than the netlist is there.
    Returns build.json as a dict."""
    out = Path(out)
    bj = out / "build.json"
    if not (bj.exists() and bj.stat().st_mtime >= Path(netlist).stat().st_mtime
            and (out / "work" / "ctx" / "verify.gds").exists()):
        build(netlist, out)
    return json.loads(bj.read_text())


def pex(build_dir, cells, run_dir=None):
    """{cell: (netlist path, {net: fF})} for the extracted cells (Magic, parasitic C)."""
    from shtick.extract.pex import pex_netlist
    run_dir = Path(run_dir or Path(build_dir) / "work" / "fcr")
    out = {}
    for c in cells:
        path = run_dir / "pex" / f"{c}.pex.spice"
        out[c] = pex_netlist(build_dir, c, path, run_dir=run_dir / "magic" / c)
    return out
