"""Summary of the demo blocks (build/demo/*.json): one line per block; exit 1 unless every
block routed with 0 DRVs, is kit-DRC clean and LVS-matched."""
import json
import sys
from pathlib import Path


def load(d, block):
    d = Path(d)
    r = json.loads((d / f"{block}.flow.json").read_text())
    r.update(json.loads((d / f"{block}.check.json").read_text()))
    for c in ("tt", "ss"):
        s = json.loads((d / f"{block}.sta_{c}.json").read_text())
        r[f"sta_{c}_ns"] = s["longest_path_ns"]
        r[f"div_{c}_ns"] = s.get("div_period_ns", 0)
    return r


def main(d, *blocks):
    ok = True
    for b in blocks:
        r = load(d, b)
        drc = sum(r["drc_errors"].values())
        good = r["drvs"] == 0 and r["drc_ok"] and r["lvs_match"]
        ok &= good
        print(f"{b:12s} {r['instances']:4d} inst  die {r['die_um'][0]:.2f} x {r['die_um'][1]:.2f} um  "
              f"DRVs {r['drvs']}  openroad {r['seconds']:.1f} s  kit DRC {drc} errors  "
              f"LVS {'match' if r['lvs_match'] else 'MISMATCH'}  "
              f"longest path tt {r['sta_tt_ns']:.3f} ns / ss {r['sta_ss_ns']:.3f} ns  "
              + (f"divider period tt {r['div_tt_ns']:.3f} ns / ss {r['div_ss_ns']:.3f} ns  "
                 if r["div_tt_ns"] else "")
              + f"{'ok' if good else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
