"""Magic extraction of a GDS cell into a SPICE netlist (for netgen LVS or parasitics).

The Tcl lives in extract.tcl; this module only sets its variables and runs Magic in run_dir,
where Magic writes its .ext and .spice files (build/ only, never committed).
"""
import os
import subprocess
from pathlib import Path

from shtick.errors import ShtickError
from shtick.verify.kit_drc import PDK_ROOT, kit_env

MAGICRC = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
TCL = Path(__file__).with_name("extract.tcl")
MODES = ("lvs", "pex")


def _tcl_word(s):
    """A Tcl braced word: paths and names are passed literally."""
    s = str(s)
    if any(c in s for c in "{}\\\n"):
        raise ShtickError(f"cannot pass {s!r} to Magic's Tcl")
    return "{" + s + "}"


def extract(gds, topcell, run_dir, mode="lvs", flatten=True):
    """Extract `topcell` of `gds`; returns the .spice path. flatten=True extracts one flat
    cell (`topcell`_flat) whose ports are the labels of its instances (as a row holds them)."""
    if mode not in MODES:
        raise ShtickError(f"extract mode {mode!r} is not one of {MODES}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    flat = topcell + "_flat" if flatten else topcell
    spice = run_dir / f"{flat}.spice"
    for old in list(run_dir.glob("*.ext")) + [spice]:
        old.unlink(missing_ok=True)  # a stale netlist must not survive a failed run
    script = run_dir / f"extract_{mode}.tcl"
    script.write_text("".join(f"set {k} {_tcl_word(v)}\n" for k, v in
                              (("gds", Path(gds).resolve()), ("top", topcell), ("mode", mode),
                               ("flat", flat)))
                      + f"source {_tcl_word(TCL)}\n")
    log = run_dir / f"magic_{mode}.log"
    with open(log, "w") as fh:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
                       stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT,
                       cwd=run_dir, env=kit_env())
    if not spice.exists():
        raise ShtickError(f"Magic wrote no netlist for {topcell} (see {log})", cell=topcell)
    return spice
