"""How many processes shtick runs at once: one setting, $JOBS (CI: 2).

Every parallel width (cells planned and drawn at once, the kit DRC's --mp, LVS and ngspice
pools, the tests' own pools) reads it here, so a run on a larger machine is widened in one
place and a 2-core run is what CI sees."""
import os

from shtick.errors import ShtickError

DEFAULT = 2


def jobs():
    v = os.environ.get("JOBS", "").strip()
    if not v:
        return DEFAULT
    if not v.isdigit() or int(v) < 1:
        raise ShtickError(f"JOBS={v!r} is not a count of processes (a whole number >= 1)",
                          rule="JOBS")
    return int(v)
