"""Run the KLayout Ruby draw macro on plans (klayout -b)."""
import json
import subprocess
from pathlib import Path

from shtick.errors import ShtickError

MACRO = Path(__file__).with_name("draw_cells.rb")
LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "pSD", "NWell",
          "ThickGateOx", "DigiBnd", "prBoundary", "Metal2", "Metal2.pin", "Via1", "TEXT"]


def draw(plan_paths, out_gds, rules, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # one layer table per drawing: cells are drawn in parallel into the same workdir, and
    # a shared file rewritten by one could be read half-written (empty) by another
    tmp = Path(str(out_gds) + ".tmp")
    layers = Path(str(out_gds) + ".layers.json")
    layers.write_text(json.dumps({n: list(rules.layer(n)) for n in LAYERS}, indent=0))
    cmd = ["klayout", "-b", "-r", str(MACRO), "-rd", "plans=" + ",".join(map(str, plan_paths)),
           "-rd", f"layers={layers}", "-rd", f"out={tmp}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0 or not tmp.exists():
        raise ShtickError(f"klayout draw failed: {p.stderr.strip()[-400:]}")
    tmp.replace(out_gds)
