"""Run our own deck (deck.rb) on a cell: pin tracks and access, dynamic nodes, straight gates,
the rail-edge budget.

Every number the deck uses comes from here: the template (tracks, access count, coupling
bound), the kit's rules (Via1 size and enclosures, Metal1 and Metal2 width and spacing)
and the cell's CDL
(dynamic nodes, rail names). The deck itself holds none.
"""
import json
import subprocess
from pathlib import Path

from shtick.errors import ShtickError
from shtick.plan.geometry import rail_of

DECK = Path(__file__).with_name("deck.rb")
LAYERS = ["Metal1", "Metal1.pin", "Metal1.text", "Via1", "Metal2", "Cont", "GatPoly", "Activ", "TEXT",
          "pSD", "NWell", "prBoundary"]
CHECKS = ("off_track", "under_accessed", "dynamic_on_metal2", "dynamic_coupling", "bent_gates",
          "rail_edges")


def params(frame, cell):
    r = frame.rules
    t = frame.template
    return {
        "layers": {n: list(r.layer(n)) for n in LAYERS},
        "track_y": [frame.track_y[k] / 1000 for k in frame.tracks],
        "m2_x0": frame.site / 2000, "m2_pitch": frame.m2_pitch / 1000,
        "min_access": t["pins"]["min_m2_access"],
        "via": {"half": r["V1_a"] / 2, "side": r["V1_c"], "endcap": r["V1_c1"]},
        "m1_space": r["M1_b"],
        "m2": {"half": r["Mn_a"] / 2, "endcap": r["M2_c1"], "space": r["Mn_b"]},
        "height": frame.height / 1000,
        "rails": [p for p in cell.pins if rail_of(frame, p, cell)] + ["VDD", "VSS"],
        "dynamic": list(cell.dynamic),
        # the row's rail-edge budget (shtick.tech.frame.rail_budget), um
        "rail_edges": {k: {layer: v / 1000 for layer, v in getattr(frame, k).items()}
                       for k in ("vss_keep", "vdd_keep", "vdd_cover")},
        "coupling": {"gap": t["dynamic"]["coupling_gap_tracks"] * frame.m1_pitch / 1000,
                     "max_run": t["dynamic"]["coupling_max_run_um"]},
    }


def run_deck(gds, cell, frame, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    pfile = run_dir / f"{cell.name}.deck.params.json"
    out = run_dir / f"{cell.name}.deck.json"
    pfile.write_text(json.dumps(params(frame, cell), indent=1))
    if out.exists():
        out.unlink()
    p = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"gds={gds}", "-rd", f"top={cell.name}",
                        "-rd", f"params={pfile}", "-rd", f"out={out}"], capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        raise ShtickError(f"our deck failed on {gds}: {(p.stderr or p.stdout)[-600:]}", cell=cell.name)
    res = json.loads(out.read_text())
    return {k: res.get(k, []) for k in CHECKS}


def deck_checked(run_dir, name):
    """What the deck's last run on cell `name` in `run_dir` looked at: {'gates': n}."""
    return json.loads((Path(run_dir) / f"{name}.deck.json").read_text())["checked"]
