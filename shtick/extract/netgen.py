"""netgen LVS of a Magic netlist against a kit-style CDL, with the kit's setup file."""
import os
import re
import subprocess
from pathlib import Path

from shtick.verify.kit_drc import PDK_ROOT, kit_env

SETUP = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl")
UNIQUE = "Circuits match uniquely."
PROPERTY = "Property errors were found."
PINS = "failed pin matching"
# Kit devices are subcircuits to Magic (X cards) and to the kit's setup file; a CDL M card
# would be read as a native MOSFET of another class and never match.
_MCARD = re.compile(r"^M(\S*)(\s.*\bsg13_(?:hv|lv)_[np]mos\b)", re.I)


def cdl_to_spice(cdl, out):
    """A SPICE copy of a CDL netlist for netgen: MOS cards become X cards (MN0 -> XMN0)."""
    lines = [_MCARD.sub(r"XM\1\2", l) for l in Path(cdl).read_text().splitlines()]
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def netgen_lvs(layout_spice, layout_cell, ref_spice, ref_cell, run_dir):
    """-> {"match", "property_errors", "log"}. match only for a unique topological match
    with no property (W/L) error and no pin mismatch."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    ref = cdl_to_spice(ref_spice, run_dir / f"{ref_cell}.ref.spice")
    out = run_dir / "netgen.out"
    out.unlink(missing_ok=True)
    log = run_dir / "netgen.log"
    with open(log, "w") as fh:
        subprocess.run(["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_cell}",
                        f"{ref} {ref_cell}", SETUP, str(out)],
                       stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT,
                       cwd=run_dir, env=kit_env())
    text = out.read_text(errors="replace") if out.exists() else ""
    prop = PROPERTY in text
    match = UNIQUE in text and not prop and PINS not in text
    return {"match": match, "property_errors": prop, "log": str(out if out.exists() else log)}
