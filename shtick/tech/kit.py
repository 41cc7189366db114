"""Where the process kit is, and the one kit shtick builds for.

shtick's template (tech/sg13g2_hv.toml) is drawn for IHP SG13G2 thick-oxide rows, so the
kit is ihp-sg13g2 under $PDK_ROOT. $PDK, when set, must name that kit: a PDK that names
another kit, or one that is not there, is an error naming the kit and where it was looked
for, never silently replaced (the machine's own default PDK names another kit).
"""
import os
from pathlib import Path

from shtick.errors import ShtickError

KIT = "ihp-sg13g2"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    """$PDK_ROOT/ihp-sg13g2, checked: a ShtickError (rule PDK) when $PDK asks for another
    kit or the kit is not under $PDK_ROOT."""
    root = pdk_root()
    asked = os.environ.get("PDK")
    if asked and asked != KIT:
        where = root / asked
        found = "found there, but" if where.is_dir() else "not found there:"
        raise ShtickError(f"kit '{asked}' asked for by PDK; looked in {where}: {found} "
                          f"shtick's template is for {KIT} only (set PDK={KIT})", rule="PDK")
    d = root / KIT
    if not (d / "libs.tech").is_dir():
        raise ShtickError(f"kit '{KIT}' not found: looked in {d} (PDK_ROOT={root}); "
                          f"set PDK_ROOT to the folder that holds {KIT}", rule="PDK")
    return d


def kit_python():
    """The Python with klayout.db that the kit's run_drc.py / run_lvs.py need."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")


def tool_env():
    """Environment for a kit tool (ngspice's .spiceinit, Magic, klayout): PDK pinned to
    the checked kit, whatever the caller's shell says."""
    kit_dir()
    return dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT)
