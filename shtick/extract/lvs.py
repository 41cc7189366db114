"""Magic + netgen LVS of built cells, each in the context shtick's kit LVS uses.

Our cells are tapless, so a lone cell has floating bulks: like shtick.verify, we extract
CELL__ctx (the cell between two taps, or a device-free cell between probe inverters) from
build/.../work/ctx/verify.gds, flattened, and compare it with the same context CDL.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shtick import cores
from shtick.extract.magic import extract
from shtick.extract.netgen import netgen_lvs


def context_paths(build_dir, cell):
    ctx = Path(build_dir) / "work" / "ctx"
    return ctx / "verify.gds", cell + "__ctx", ctx / f"{cell}__ctx.cdl"


def magic_lvs_cell(build_dir, cell, run_dir=None):
    """-> netgen_lvs result plus "spice" (the extracted netlist)."""
    gds, top, cdl = context_paths(build_dir, cell)
    run_dir = Path(run_dir or Path(build_dir) / "work" / "magic_lvs" / cell)
    spice = extract(gds, top, run_dir, "lvs")
    res = netgen_lvs(spice, top + "_flat", cdl, top, run_dir)
    res["spice"] = str(spice)
    return res


def magic_lvs_many(build_dir, cells, jobs=None):
    """{cell: result}; threads suffice, Magic and netgen run as subprocesses."""
    with ThreadPoolExecutor(jobs or cores.jobs()) as ex:
        return dict(zip(cells, ex.map(lambda c: magic_lvs_cell(build_dir, c), cells)))
