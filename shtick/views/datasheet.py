"""One-page datasheets: docs/datasheet/CELL.md with a layout picture CELL.png.

Everything on a page is read, not typed: size from the plan, pins from the CDL, function and
truth table from the transistors (shtick.views.logic), the picture from the GDS with the
kit's layer colours, delays from the library's Liberty files when they exist.

    python -m shtick.views.datasheet BUILD_DIR cells/row.cdl docs/datasheet/
"""
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from shtick.tech.rules import kit_dir
from shtick.views.logic import Logic, arcs

ROOT = Path(__file__).resolve().parents[2]
CORNERS = [("tt 3.30 V 25 C", "shtick_hv_tt_3p30V_25C.lib"),
           ("ss 3.00 V 125 C", "shtick_hv_ss_3p00V_125C.lib")]
DIRECTION = {"I": "input", "O": "output", "B": "inout", "P": "power", "G": "ground"}
PICTURE_H = 600     # px; the width follows the cell's aspect ratio

# KLayout (RBA) script: one headless run draws every picture; monochrome off so that the
# kit's .lyp colours and stipples show.
SNAP_RB = """
gds = $gds.split(","); png = $png.split(","); w = $w.split(",")
gds.each_index do |i|
  lv = RBA::LayoutView::new
  lv.set_config("background-color", "#ffffff")
  lv.set_config("grid-visible", "false")
  lv.load_layout(gds[i], true)
  lv.load_layer_props($lyp)
  lv.max_hier
  lv.zoom_fit
  lv.save_image_with_options(png[i], w[i].to_i, $h.to_i, 0, 0, 0, RBA::DBox::new, false)
end
"""


def draw_pictures(jobs):
    """jobs: [(gds, png, width_px)]; one klayout -zz run for all of them."""
    lyp = kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    with tempfile.TemporaryDirectory() as tmp:
        rb = Path(tmp) / "snap.rb"
        rb.write_text(SNAP_RB)
        cmd = ["klayout", "-zz", "-r", str(rb),
               "-rd", "gds=" + ",".join(str(j[0]) for j in jobs),
               "-rd", "png=" + ",".join(str(j[1]) for j in jobs),
               "-rd", "w=" + ",".join(str(j[2]) for j in jobs),
               "-rd", f"h={PICTURE_H}", "-rd", f"lyp={lyp}"]
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError(f"klayout picture run failed: {p.stderr.strip()[-400:]}")


def _unquote(v):
    return str(v).strip().strip('"')


def read_delays(lib_path):
    """{(cell, input, output): (rise, fall)} at the middle index of the delay tables, and
    the library's time unit. The middle entry is a typical slew and load, one number per
    edge that fits a one-page sheet."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(lib_path).read_text())
    unit = _unquote(lib["time_unit"]) if "time_unit" in [a.name for a in lib.attributes] else ""
    out = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                vals = []
                for kind in ("cell_rise", "cell_fall"):
                    g = t.get_groups(kind)
                    if g:
                        a = g[0].get_array("values")
                        vals.append(float(a[a.shape[0] // 2][a.shape[1] // 2]))
                    else:
                        vals.append(None)
                out[(_unquote(cell.args[0]), _unquote(t["related_pin"]),
                     _unquote(pin.args[0]))] = tuple(vals)
    return out, unit


def delays_section(cell, lib_dir):
    found = [(label, lib_dir / f) for label, f in CORNERS if (lib_dir / f).exists()]
    cell_arcs = arcs(cell) if cell.devices and Logic(cell).is_static() else []
    if not cell_arcs:
        return ["No timing arcs."]
    if not found:
        return ["not characterised yet"]
    tables = [read_delays(p) for _, p in found]
    head = "| arc | sense |" + "".join(f" {lb} rise ({u}) | {lb} fall ({u}) |"
                                       for (lb, _), (_, u) in zip(found, tables))
    rows = [head, "|" + "---|" * (2 + 2 * len(found))]
    for i, o, sense in cell_arcs:
        row = f"| {i} -> {o} | {sense} |"
        for delays, unit in tables:
            d = delays.get((cell.name, i, o), (None, None))
            row += "".join(f" {v:.4g} |" if v is not None else " - |" for v in d)
        rows.append(row)
    rows += ["", "Delay at the middle index of each table (mid input slew, mid load)."]
    return rows


def page(cell, plan, lib_dir):
    lg = Logic(cell)
    w, h = plan["width_nm"] / 1000, plan["height_nm"] / 1000
    out = [f"# {cell.name}", "",
           f"Role: {plan.get('role', 'logic')}. Size {w:.2f} x {h:.2f} um "
           f"({plan['width_nm'] // plan['site_nm']} sites), area {w * h:.2f} um2.", "",
           f"![{cell.name} layout]({cell.name}.png)", "",
           "## Pins", "", "| pin | direction |", "|---|---|"]
    out += [f"| {p} | {DIRECTION.get(cell.directions.get(p), '?')} |" for p in cell.pins]
    if cell.devices and lg.outputs:
        out += ["", "## Function", ""]
        static = lg.is_static()
        out += [f"- {o} = {lg.function(o) if static else 'dynamic'}" for o in lg.outputs]
        out += ["", "## Truth table", "",
                "| " + " | ".join(lg.inputs + lg.outputs) + " |",
                "|" + "---|" * (len(lg.inputs) + len(lg.outputs))]
        out += ["| " + " | ".join(map(str, bits + outs)) + " |" for bits, outs in lg.truth_table()]
    out += ["", "## Delays", ""] + delays_section(cell, lib_dir) + [""]
    return "\n".join(out)


def write_datasheets(build_dir, cells, out_dir, lib_dir=ROOT / "lib"):
    build_dir, out_dir = Path(build_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = []
    for c in cells:
        plan = json.loads((build_dir / f"{c.name}.plan.json").read_text())
        (out_dir / f"{c.name}.md").write_text(page(c, plan, Path(lib_dir)))
        width = max(120, round(PICTURE_H * plan["width_nm"] / plan["height_nm"]))
        jobs.append((build_dir / f"{c.name}.gds", out_dir / f"{c.name}.png", width))
    draw_pictures(jobs)


def main(argv=None):
    from shtick.netlist.cdl import parse_cdl
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        print("usage: python -m shtick.views.datasheet BUILD_DIR NETLIST.cdl OUT_DIR",
              file=sys.stderr)
        return 2
    write_datasheets(args[0], parse_cdl(args[1]), args[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
