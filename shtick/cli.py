"""shtick command line: `shtick build NETLIST.cdl [--out DIR]`."""
import argparse
import sys

from shtick.errors import NoPlanError, ShtickError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="shtick", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build every subckt of a CDL file into GDS, plan and report")
    b.add_argument("netlist")
    b.add_argument("--out", default="build/cells")
    b.add_argument("--jobs", type=int, default=None)
    b.add_argument("--no-verify", action="store_true", help="skip the kit DRC and LVS")
    b.add_argument("--no-array", action="store_true", help="skip the abutment array DRC")
    b.add_argument("--arrangement", action="append", default=[], metavar="CSV",
                   help="a placement of the netlist's cells (cell,x_um,y_um,orientation) to "
                        "check in the same kit DRC run; may be given more than once")
    b.add_argument("--keep-going", action="store_true",
                   help="build every cell that can be made; list the others (exit 1)")
    args = ap.parse_args(argv)
    try:
        from shtick.build import build
        reports, summary = build(args.netlist, args.out, jobs=args.jobs,
                                 verify=not args.no_verify, array=not args.no_array,
                                 keep_going=args.keep_going, arrangements=args.arrangement)
    except NoPlanError as e:        # a cell that cannot be made: not bad input
        print(f"shtick: error: {e}", file=sys.stderr)
        return 1
    except ShtickError as e:
        print(f"shtick: error: {e}", file=sys.stderr)
        return 2
    for name, r in reports.items():
        drc = r["drc_errors"]
        status = ("DRC " + ("clean" if drc == {} else str(drc)) + ", LVS " +
                  ("match" if r["lvs_match"] else "MISMATCH") + ", deck " +
                  ("clean" if not r["deck_errors"] else str(r["deck_errors"]))) \
            if not args.no_verify else "unverified"
        print(f"{name:16s} {r['width_um']:6.2f} x {r['height_um']:.2f} um  {status}")
    if "array_drc_errors" in summary:
        a = summary["array_drc_errors"]
        print(f"{'(abutment array)':16s} DRC " + ("clean" if a == {} else str(a)))
    for name, a in summary.get("arrangement_drc_errors", {}).items():
        print(f"{'(' + name + ')':16s} DRC " + ("clean" if a == {} else str(a)))
    for name, r in summary.get("no_plan", {}).items():
        print(f"{name:16s} cannot be made: {r['error']}")
    print(f"{summary['cells']} cells in {summary['wall_time_s']} s")
    if summary.get("no_plan"):
        return 1
    if args.no_verify:
        return 0
    ok = summary["clean"] and summary.get("array_drc_errors", {}) == {} \
        and all(a == {} for a in summary.get("arrangement_drc_errors", {}).values())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
