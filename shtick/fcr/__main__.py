"""python -m shtick.fcr report BUILD_DIR OUT.md | area BUILD_DIR OUT.md
Builds cells/dynamic.cdl into BUILD_DIR first when it is missing or stale."""
import sys

from shtick.fcr import area, report
from shtick.fcr.build import ensure_build


def main(argv):
    if len(argv) != 3 or argv[0] not in ("report", "area"):
        print(__doc__, file=sys.stderr)
        return 2
    what, build_dir, out = argv
    summary = ensure_build(build_dir)["summary"]
    if not summary["clean"]:
        print(f"{build_dir}: the dynamic cells are not DRC/LVS clean", file=sys.stderr)
        return 1
    (report if what == "report" else area).main(build_dir, out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
