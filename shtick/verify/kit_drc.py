"""Run the IHP SG13G2 kit DRC (full deck, no density) and read its report."""
import glob
import math
import os
import re
import subprocess
import xml.etree.ElementTree as ET

from shtick import cores
from shtick.tech import kit

PDK_ROOT = str(kit.pdk_root())
KIT_PYTHON = kit.kit_python()       # has klayout.db, which the kit runners need
RUN_DRC = os.path.join(PDK_ROOT, kit.KIT, "libs.tech/klayout/tech/drc/run_drc.py")
_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def kit_env():
    """Subprocess environment: the checked kit, pinned (the machine's PDK names another)."""
    return kit.tool_env()


def _bbox(value):
    """Bounding box of any lyrdb value ('polygon: (x,y;...)', 'edge-pair: ...', 'box: ...')."""
    body = value.split(":", 1)[-1]
    nums = [float(n) for n in _NUM.findall(body)]
    xs, ys = nums[0::2], nums[1::2]
    return (min(xs), min(ys), max(xs), max(ys)) if xs and ys else None


def _parse_trans(s):
    """lyrdb ref transform 'r90 *1 5,0' / 'm45 *2 1,2' -> function on points.
    rA rotates by A degrees; mA mirrors at the axis at A degrees (= flip y, rotate 2A)."""
    rot, mag, disp = s.split()
    mirror = rot[0] == "m"
    ang = math.radians(float(rot[1:]) * (2 if mirror else 1))
    m = float(mag.lstrip("*"))
    dx, dy = (float(v) for v in disp.split(","))
    c, sn = math.cos(ang), math.sin(ang)

    def f(x, y):
        if mirror:
            y = -y
        return (m * (c * x - sn * y) + dx, m * (sn * x + c * y) + dy)
    return f


def _to_top(bbox, cell, refs, top):
    """Deep-mode DRC reports markers in the local frame of the cell where they occur;
    map them to the top cell, once per instance path."""
    if cell == top or cell not in refs:
        return [bbox]
    out = []
    for parent, trans in refs[cell]:
        f = _parse_trans(trans)
        pts = [f(bbox[0], bbox[1]), f(bbox[2], bbox[3]), f(bbox[0], bbox[3]), f(bbox[2], bbox[1])]
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        out += _to_top((min(xs), min(ys), max(xs), max(ys)), parent, refs, top)
    return out


def parse_lyrdb(path):
    """-> (errors {rule: item count}, markers [(rule, bbox in top-cell um)])."""
    root = ET.parse(path).getroot()
    top = (root.findtext("top-cell") or "").strip()
    refs = {}
    for c in root.iter("cell"):
        rl = [(r.findtext("parent"), r.findtext("trans")) for r in c.findall("references/ref")]
        if rl:
            # items name a cell variant as "name:variant" (e.g. "inv:r0", "inv:1")
            var = (c.findtext("variant") or "").strip()
            refs[c.findtext("name") + (":" + var if var else "")] = rl
    errors, markers = {}, []
    items = root.find("items")
    for it in (items if items is not None else []):
        rule = (it.findtext("category") or "").strip().strip("'")
        errors[rule] = errors.get(rule, 0) + 1
        cell = (it.findtext("cell") or top).strip()
        for v in it.iter("value"):
            bb = _bbox(v.text or "")
            if bb:
                markers += [(rule, b) for b in _to_top(bb, cell, refs, top)]
    return errors, markers


def _tail(path, n=25):
    try:
        with open(path, errors="replace") as fh:
            return "".join(fh.readlines()[-n:])
    except OSError:
        return ""


def kit_run_failures(log_text):
    """Rule tables whose KLayout run failed inside run_drc.py. The runner logs such a table
    ("<table> generated an exception") and merges the others into *_full.lyrdb as if the
    table had been checked, so a clean report alone does not prove a complete run."""
    return re.findall(r"\|\s*(\S+) generated an exception", log_text)


def _run_once(cmd, run_dir, log):
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(old)  # never read a stale report from an earlier run
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=kit_env(), cwd=run_dir)
    with open(log, errors="replace") as fh:
        failed = kit_run_failures(fh.read())
    reports = glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
    if failed:
        return None, f"kit DRC tables failed to run: {', '.join(failed)} (exit {proc.returncode})"
    if not reports:
        # exit 1 also means "violations", so the report's absence is the real failure sign
        return None, f"kit DRC wrote no *_full.lyrdb (exit {proc.returncode})"
    return reports[0], None


def readable(gds_path, topcell):
    """A GDS the kit's runner can check: one KLayout reads, holding `topcell`. Anything else is
    refused here, naming the cell, before a run that would start every rule table only to fail
    in each (and be run once more)."""
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as e:
        raise RuntimeError(f"{topcell}: {gds_path} cannot be read as a layout: "
                           f"{str(e).splitlines()[0]}") from None
    if not layout.has_cell(topcell):
        raise RuntimeError(f"{topcell}: {gds_path} holds no cell {topcell}")


def run_drc(gds_path, topcell, run_dir):
    """Run the kit DRC (table deck + sg13g2_maximal.drc; density off, it is a chip-level check).
    A run in which the kit runner itself failed (a table's KLayout process died, no merged
    report) says nothing about the layout; it is run once more, and a second such failure
    is an error that quotes the runner's log. Violations are never a reason to re-run."""
    readable(gds_path, topcell)
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    log = os.path.join(run_dir, "shtick_drc.log")
    cmd = [KIT_PYTHON, RUN_DRC, f"--path={os.path.abspath(gds_path)}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--mp={cores.jobs()}", f"--density_thr={cores.jobs()}"]
    report, why = _run_once(cmd, run_dir, log)
    retried = None
    if report is None:
        retried = why + "\n" + _tail(log)
        os.replace(log, log + ".first")
        report, why = _run_once(cmd, run_dir, log)
    if report is None:
        raise RuntimeError(f"{topcell}: {why}; see {log}\n{_tail(log)}")
    errors, markers = parse_lyrdb(report)
    return {"errors": errors, "markers": markers, "ok": not errors, "log": log,
            "runner_retried": retried}


def drc_by_cell(gds_path, placements, run_dir, top="SHTICK_DRC_BATCH"):
    """One DRC run over a batch GDS; attribute each marker to the placement region
    containing its centre. placements: [(cellname, (x1, y1, x2, y2))] in um."""
    return by_placement(run_drc(gds_path, top, run_dir)["markers"], placements)


def by_placement(markers, placements):
    """{placement: {rule: count}} of a run's markers, each given to the placement region
    containing its centre ("<unplaced>" when none does)."""
    out = {name: {} for name, _ in placements}
    for rule, (x1, y1, x2, y2) in markers:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        key = next((n for n, (a, b, c, d) in placements if a <= cx <= c and b <= cy <= d),
                   "<unplaced>")
        per = out.setdefault(key, {})
        per[rule] = per.get(rule, 0) + 1
    return out
