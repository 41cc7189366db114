"""Checks of a written Liberty against fresh simulation: tables read with liberty-parser,
bilinear interpolation, and the re-simulation of one arc at an off-grid point; for a cell
with a measured clock-slew limit (the toggle flip-flop, the state machine), the same
checks up to that limit, each bench supplying only its simulation."""
from pathlib import Path

from liberty.parser import parse_liberty

from shtick.characterise import corners as C
from shtick.characterise.bench import Bench, Point
from shtick.characterise.characterise import edge_values

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# every re-simulation check: a table interpolated at the re-simulated point may differ from
# the fresh simulation by at most this fraction of the simulated value
RESIM_TOL = 0.10


def read_liberty(path):
    return parse_liberty(Path(path).read_text())


def _template_index(lib, name):
    """(index_1, index_2) of the delay or power table template `name`."""
    t = next(g for kind in ("lu_table_template", "power_lut_template")
             for g in lib.get_groups(kind) if str(g.args[0]).strip('"') == name)
    return [float(x) for x in t["index_1"][0].value.split(",")], \
        [float(x) for x in t["index_2"][0].value.split(",")]


def timing_table(lib, cell, inp, out, name):
    """(index_1, index_2, values) of one NLDM table of the arc inp -> out."""
    pin = lib.get_group("cell", cell).get_group("pin", out)
    timing = next(t for t in pin.get_groups("timing")
                  if str(t["related_pin"]).strip('"') == inp)
    return table_arrays(lib, timing.get_group(name))


def table_arrays(lib, table):
    """(index_1, index_2, values) of one parsed NLDM table group."""
    values = table.get_array("values")
    i1, i2 = (table.get_array(k)[0] if k in table else None for k in ("index_1", "index_2"))
    if i1 is None or i2 is None:      # an index the table does not override: its template's
        t1, t2 = _template_index(lib, table.args[0])
        i1, i2 = (t1 if i1 is None else i1), (t2 if i2 is None else i2)
    return list(map(float, i1)), list(map(float, i2)), values.tolist()


def bilinear(i1, i2, values, x, y):
    """Bilinear interpolation inside the table (extrapolates linearly from the edge cells)."""
    def cell(idx, v):
        k = max(0, min(len(idx) - 2, next((n - 1 for n, a in enumerate(idx) if a > v),
                                          len(idx) - 2)))
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    a, u = cell(i1, x)
    b, w = cell(i2, y)
    return ((1 - u) * (1 - w) * values[a][b] + u * (1 - w) * values[a + 1][b]
            + (1 - u) * w * values[a][b + 1] + u * w * values[a + 1][b + 1])


def simulate_arc(cell, corner, arc_index, slew_ns, load_pf, build_dir=None):
    """Timing of one arc at one (slew, load) point: {cell_rise: ns, ...}."""
    b = Bench(cell, corner, build_dir)
    b.add_timing(Point(f"{arc_index} 0 0", arc_index, slew_ns, load_pf))
    (tag, vals), = b.run()
    return edge_values(corner.vdd, tag[4], load_pf, vals)


def off_grid_point():
    """A (slew, load) point between grid points: geometric midpoints of the 3rd/4th slew
    and 4th/5th load indices, the middle of a table cell where interpolation errs most."""
    s, c = C.INDEX_SLEW_NS, C.INDEX_LOAD_PF
    return (s[2] * s[3]) ** 0.5, (c[3] * c[4]) ** 0.5


def table_rows(lib, cell_name, inp, out, slew, load, sim, tol=RESIM_TOL, names=TIMING):
    """The gate of every re-simulation check: each table `names` of the arc inp -> out,
    interpolated at (slew, load), against the simulated value sim[table] at that point.
    Rows (table, simulated, interpolated, relative error |interp - sim| / |sim|,
    ok: error <= tol)."""
    rows = []
    for name in names:
        i1, i2, vals = timing_table(lib, cell_name, inp, out, name)
        interp = bilinear(i1, i2, vals, slew, load)
        err = abs(interp - sim[name]) / abs(sim[name])
        rows.append((name, sim[name], interp, err, err <= tol))
    return rows


def resim_values(cell, corner, build_dir=None):
    """The one simulation of resim_check: (arc (input, output), slew ns, load pF,
    {cell_rise: ns, ...}) of the cell's first arc at the off-grid point."""
    from shtick.views.logic import arcs
    inp, out, _ = arcs(cell)[0]
    slew, load = off_grid_point()
    return (inp, out), slew, load, simulate_arc(cell, corner, 0, slew, load, build_dir)


def resim_rows(lib, cell, resim, tol=RESIM_TOL):
    """A parsed Liberty's tables of the cell against a resim_values() result: rows
    (table, simulated, interpolated, relative error, ok)."""
    (inp, out), slew, load, sim = resim
    return table_rows(lib, cell.name, inp, out, slew, load, sim, tol)


def resim_check(lib_path, cell, corner, tol=RESIM_TOL, build_dir=None, lib=None):
    """Re-simulate the cell's first arc off-grid; returns rows (table, simulated,
    interpolated, relative error, ok). All rows ok = the Liberty holds within tol."""
    lib = lib or read_liberty(lib_path)
    return resim_rows(lib, cell, resim_values(cell, corner, build_dir), tol)


# -- cells with a measured clock-slew limit (tests/test_div2_views.py, test_div23_views.py)
def claimed_slew_limit(lib, cell_name, clock):
    """max_transition of the clock pin in a parsed Liberty (ns)."""
    return float(lib.get_group("cell", cell_name).get_group("pin", clock)["max_transition"])


def off_grid_below(limit_ns):
    """Geometric midpoints of the two largest grid slews up to `limit_ns` and of the 4th/5th
    grid loads: inside a table cell, where interpolation errs most."""
    s = [x for x in C.INDEX_SLEW_NS if x <= limit_ns]
    c = C.INDEX_LOAD_PF
    return (s[-2] * s[-1]) ** 0.5, (c[3] * c[4]) ** 0.5


def clock_resim_values(lib, cell_name, clock, outputs, simulate):
    """The simulation of clock_resim_check: (slew ns, load pF, {output: {cell_rise: ns,
    ...}}) at the off-grid point below the clock-slew limit the parsed Liberty claims;
    simulate(output, slew ns, load pF) -> {cell_rise: ns, ...}."""
    slew, load = off_grid_below(claimed_slew_limit(lib, cell_name, clock))
    return slew, load, {o: simulate(o, slew, load) for o in outputs}


def clock_resim_rows(lib, cell_name, clock, resim, tol=RESIM_TOL):
    """A parsed Liberty's CLK -> output tables against a clock_resim_values() result: rows
    (output, table, simulated, interpolated, relative error, ok)."""
    slew, load, sims = resim
    return [(o, *r) for o, sim in sims.items()
            for r in table_rows(lib, cell_name, clock, o, slew, load, sim, tol)]


def clock_resim_check(lib_path, cell_name, clock, outputs, simulate, tol=RESIM_TOL):
    """CLK -> every output re-simulated off-grid below the claimed slew limit;
    simulate(output, slew ns, load pF) -> {cell_rise: ns, ...}. Rows (output, table,
    simulated, interpolated, relative error, ok)."""
    lib = read_liberty(lib_path)
    return clock_resim_rows(lib, cell_name, clock,
                            clock_resim_values(lib, cell_name, clock, outputs, simulate), tol)


def claimed_slew_check(lib_path, cell_name, clock, works_at):
    """(the clock slew the Liberty claims (its max_transition), whether the cell works at
    it); works_at([slew ns]) -> {slew: bool}, the bench's own simulation."""
    s = claimed_slew_limit(read_liberty(lib_path), cell_name, clock)
    return s, works_at([s])[s]
