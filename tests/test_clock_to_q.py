"""The flip-flops' CLK -> Q tables (cell_rise / cell_fall, the transitions, the internal
energy of Q's edges related to CLK) held against a bench written here, at every corner and
at the four corners of each table (the sharpest and the slowest clock edge, the lightest and
the heaviest load), and the points of tests/fixtures/slow_clock_edge (case.toml).

The bench, one ngspice run per point on the cell's Magic-extracted netlist of this session's
build (conftest.py), cornerMOShv, one thread: an earlier clock edge (0.1 ns ramp) stores the
old value with the data at it; the clock falls; the data move to the new value 0.3 ns after
the fall; the measured clock edge is a linear ramp whose 20-80 % time is the table's slew
index, starting 1.5 ns after the fall; a capacitor of the table's load index on Q. The
delay runs from the clock's 50 % to Q's 50 % (negative when Q has crossed first), the
transition is Q's 20-80 % time, the energy the supply delivers from the measured ramp's
start to 3 ns (plus 40 ns/pF of load) after its end, less C V^2 on a rising Q (Liberty:
internal_power of Q related to CLK). tspc_dffr holds RN = 1.

The gate: a Liberty entry within RESIM_TOL (the specification's 10 %, "one arc a cell
re-simulates within 10 % of its table") of the bench's value, or within FLOOR of it for a
value near zero (a delay of a few ps either side of the clock's 50 %, where 10 % is under a
picosecond and the two benches' stimuli differ by that much).
"""
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise.checks import RESIM_TOL, read_liberty, table_arrays
from shtick.cores import jobs
from shtick.netlist.cdl import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "slow_clock_edge" / "case.toml"
LIBS = {k: ROOT / "lib" / f"{C.CORNERS[k].library}.lib" for k in C.CORNERS}
CELLS = {c.name: c for c in parse_cdl(ROOT / "cells" / "tspc.cdl")}
HOLD = {"tspc_dff": {}, "tspc_dffr": {"RN": 1}}       # the inputs other than D and CLK
FLOOR = {"delay": 0.005, "transition": 0.005, "energy": 0.0005}    # ns, ns, pJ

STORE_RAMP_NS = 0.1
DATA_AFTER_NS = 0.3
MEASURED_AFTER_NS = 1.5
WINDOW_AFTER_NS = 3.0
SETTLE_NS_PER_PF = 40.0
STEP_PS = 2.0            # the transient's largest step: a twentieth of the fastest Q edge


def ramp_ns(slew_ns):
    """0-100 % time of a linear ramp whose 20-80 % time is `slew_ns`."""
    return slew_ns * 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)


def bench(netlist, cell, corner, slew_ns, load_pf, q_new, work):
    """{delay, transition: ns, energy: pJ} of Q's edge to `q_new` at the measured clock
    edge (module docstring)."""
    co = C.CORNERS[corner]
    v = co.vdd
    work, env = C.ngspice_dir(work)
    r, rm = STORE_RAMP_NS, ramp_ns(slew_ns)
    t_store = 1.0
    t_fall = t_store + r + WINDOW_AFTER_NS + SETTLE_NS_PER_PF * load_pf    # Q settled
    t_data = t_fall + r + DATA_AFTER_NS
    t_meas = t_fall + r + MEASURED_AFTER_NS               # the measured ramp's start
    t_end = t_meas + rm + WINDOW_AFTER_NS + SETTLE_NS_PER_PF * load_pf
    clk = [(0, 0), (t_store, 0), (t_store + r, v), (t_fall, v), (t_fall + r, 0),
           (t_meas, 0), (t_meas + rm, v)]
    d_old, d_new = v * (1 - q_new), v * q_new
    data = [(0, d_old), (t_data, d_old), (t_data + r, d_new)]
    pins = {"VDD": "VDD", "VSS": "0"}
    lines = [f"* {cell} CLK -> Q at {co.library}", f".lib {C.MODEL_LIB} {co.section}",
             f".temp {co.temp}", f".include {Path(netlist).name}",
             f"XDUT {' '.join(pins.get(p, p) for p in CELLS[cell].pins)} {cell}",
             f"VVDD VDD 0 DC {v}", f"CL Q 0 {load_pf}p",
             "VCLK CLK 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in clk) + ")",
             "VD D 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in data) + ")"]
    lines += [f"V{p} {p} 0 DC {v * lvl}" for p, lvl in HOLD[cell].items()]
    e = "rise" if q_new else "fall"
    lo, hi = (0.2 * v, 0.8 * v) if q_new else (0.8 * v, 0.2 * v)
    lines += [".control", "set noaskquit",
              f"tran {STEP_PS / 4:g}p {t_end + 0.1:.6g}n 0 {STEP_PS:g}p",
              f"meas tran tclk when v(CLK)={v / 2} rise=1 td={t_meas:.6g}n",
              f"meas tran tq when v(Q)={v / 2} {e}=1 td={t_data:.6g}n",
              f"meas tran t20 when v(Q)={lo} {e}=1 td={t_data:.6g}n",
              f"meas tran t80 when v(Q)={hi} {e}=1 td={t_data:.6g}n",
              f"meas tran qv integ i(VVDD) from={t_meas:.6g}n to={t_end:.6g}n",
              f"meas tran vq find v(Q) at={t_end:.6g}n",
              'echo "$&tclk $&tq $&t20 $&t80 $&qv $&vq" > results.txt',
              "quit", ".endc", ".end"]
    (work / "q.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "q.sp"], cwd=work, env=env, capture_output=True,
                       text=True)
    res = work / "results.txt"
    assert p.returncode == 0 and res.exists(), p.stdout[-2000:] + p.stderr[-2000:]
    tclk, tq, t20, t80, qv, vq = map(float, res.read_text().split())
    assert abs(vq - d_new) < 0.1 * v, f"{cell} {corner}: Q at {vq:.3g} V, not {q_new}"
    energy = -qv * v - (load_pf * 1e-12 * v * v if q_new else 0.0)
    return {"delay": (tq - tclk) * 1e9, "transition": (t80 - t20) * 1e9,
            "energy": energy * 1e12}


# -- the Liberty ----------------------------------------------------------------------------
TABLES = {1: {"delay": "cell_rise", "transition": "rise_transition", "energy": "rise_power"},
          0: {"delay": "cell_fall", "transition": "fall_transition", "energy": "fall_power"}}


def table_at(lib, cell, q_new, figure, slew_ns, load_pf):
    """(the table group of `cell`'s CLK -> Q `figure` of Q's edge to `q_new` in a parsed
    Liberty, the row and column of its grid point (slew_ns, load_pf), its values)."""
    pin = lib.get_group("cell", cell).get_group("pin", "Q")
    kind = "internal_power" if figure == "energy" else "timing"
    group = next(g for g in pin.get_groups(kind) if str(g["related_pin"]).strip('"') == "CLK")
    table = group.get_group(TABLES[q_new][figure])
    i1, i2, vals = table_arrays(lib, table)
    return (table, [round(x, 6) for x in i1].index(round(slew_ns, 6)),
            [round(x, 6) for x in i2].index(round(load_pf, 6)), vals)


def liberty_entry(lib, cell, q_new, figure, slew_ns, load_pf):
    """The entry of `cell`'s CLK -> Q table (`figure` of Q's edge to `q_new`) at the grid
    point (slew_ns, load_pf) of a parsed Liberty."""
    _table, a, b, vals = table_at(lib, cell, q_new, figure, slew_ns, load_pf)
    return vals[a][b]


def agrees(liberty, simulated, figure):
    """The gate (module docstring)."""
    return abs(liberty - simulated) <= max(RESIM_TOL * abs(simulated), FLOOR[figure])


def disagreeing(lib, point, sim):
    """{figure: (Liberty, bench)} of the figures of `point` (cell, corner, slew, load,
    q_new) whose entry in the parsed Liberty `lib` the gate refuses against `sim`."""
    cell, _corner, slew, load, q = point
    out = {}
    for figure, value in sim.items():
        entry = liberty_entry(lib, cell, q, figure, slew, load)
        if not agrees(entry, value, figure):
            out[figure] = (entry, value)
    return out


# -- the points -----------------------------------------------------------------------------
S, L = C.INDEX_SLEW_NS, C.INDEX_LOAD_PF
GRID = [(cell, corner, slew, load, q)
        for cell in HOLD for corner in C.CORNERS for slew in (S[0], S[-1])
        for load in (L[0], L[-1]) for q in (1, 0)]
CASE_POINTS = tomllib.loads(CASE.read_text())["point"]
FIGURE = {"cell_": "delay", "rise_t": "transition", "fall_t": "transition", "Q rise_p": "energy",
          "Q fall_p": "energy"}


def case_point(p):
    """(cell, corner, slew, load, q_new, figure, simulated, liberty of its time) of a case
    point."""
    figure = next(f for k, f in FIGURE.items() if k in p["table"])
    q_new = 0 if "fall" in p["table"] else 1
    sim = p.get("simulated_ns", p.get("simulated_pj"))
    lib = p.get("liberty_ns", p.get("liberty_pj"))
    return p["cell"], p["corner"], p["clock_slew_ns"], p["load_pf"], q_new, figure, sim, lib


def _key(p):
    return p[:5]


@pytest.fixture(scope="module")
def simulated(clean_library, tmp_path_factory):
    """{(cell, corner, slew, load, q_new): bench figures} of the grid's and the case's
    points, $JOBS at a time."""
    from shtick.characterise.netlist import netlist_file
    work = tmp_path_factory.mktemp("clock_to_q")
    nets = {c: netlist_file(clean_library, CELLS[c], work / f"{c}.sp", source="pex")
            for c in HOLD}
    points = sorted(set(GRID) | {_key(case_point(p)) for p in CASE_POINTS})

    def one(n_p):
        n, (cell, corner, slew, load, q) = n_p
        d = work / f"p{n}"
        d.mkdir()
        (d / Path(nets[cell]).name).write_text(Path(nets[cell]).read_text())
        return bench(d / Path(nets[cell]).name, cell, corner, slew, load, q, d)
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        return dict(zip(points, ex.map(one, enumerate(points))))


@pytest.fixture(scope="module")
def libs():
    return {k: read_liberty(p) for k, p in LIBS.items()}


@pytest.mark.parametrize("point", CASE_POINTS, ids=lambda p: f"{p['cell']}-{p['corner']}-"
                         f"{p['table'].split()[-1]}-{p['clock_slew_ns']}ns-{p['load_pf']}pF")
def test_case_point(point, simulated, libs):
    """The bench gives the case's simulated figure (within the gate), and the Liberty agrees
    with the bench."""
    cell, corner, slew, load, q, figure, want, _then = case_point(point)
    got = simulated[(cell, corner, slew, load, q)][figure]
    assert agrees(got, want, figure), f"the bench gives {got:.4g}, the case {want:.4g}"
    lib = liberty_entry(libs[corner], cell, q, figure, slew, load)
    assert agrees(lib, got, figure), f"Liberty {lib:.4g}, bench {got:.4g}"


@pytest.mark.parametrize("point", GRID, ids=lambda p: "-".join(map(str, p)))
def test_table_corners(point, simulated, libs):
    bad = disagreeing(libs[point[1]], point, simulated[point])
    assert not bad, f"{point}: (Liberty, bench) {bad}"


# -- the gate at its limits, and a damaged copy -----------------------------------------------
GATE = ("flip-flop CLK -> Q against the bench",
        "|Liberty - bench| <= max(10 % of |bench|, FLOOR)")
# (case, simulated, Liberty, figure, expect): a value well above the floor (10 % governs) and
# one near zero (FLOOR governs), each side of the bench, just past and just inside
LIMIT_CASES = [
    (f"{side}-{where}-{kind}", sim, sim + sign * lim * k, fig, expect)
    for sim, fig, kind in ((1.0, "delay", "relative"), (0.001, "delay", "floor"),
                           (0.2, "energy", "relative"), (0.0001, "energy", "floor"))
    for side, sign in (("above", 1), ("below", -1))
    for where, k, expect in (("past", 1.01, "fail"), ("inside", 1 / 1.01, "pass"))
    for lim in [max(RESIM_TOL * abs(sim), FLOOR[fig])]]


@pytest.mark.parametrize("case, sim, lib, figure, expect", [
    pytest.param(*c, marks=pytest.mark.gate(*GATE, c[0], c[-1]), id=c[0])
    for c in LIMIT_CASES])
def test_gate_at_its_limits(case, sim, lib, figure, expect):
    assert agrees(lib, sim, figure) is (expect == "pass")


def scaled_entry(lib_path, cell, q_new, figure, slew_ns, load_pf, factor, out):
    """A copy of the Liberty with one entry of `cell`'s CLK -> Q table scaled by `factor`
    (every other entry as it is); returns the parsed copy."""
    lib = read_liberty(lib_path)
    table, a, b, _vals = table_at(lib, cell, q_new, figure, slew_ns, load_pf)
    arr = table.get_array("values")
    arr[a][b] *= factor
    table.set_array("values", arr)
    out.write_text(str(lib))
    return read_liberty(out)


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["doubled", "halved"])
@pytest.mark.damage(45, "a flip-flop's Liberty with one CLK -> Q entry at the slowest clock "
                    "edge doubled or halved (tspc_dffr ss cell_rise, 3.5 ns, 0.3 pF)",
                    "CLK -> Q tables against the bench at their corners")
def test_one_damaged_entry_is_the_one_caught(factor, simulated, libs, tmp_path):
    """In a copy with one entry scaled, that point fails and every other point of the grid
    passes."""
    point = ("tspc_dffr", "ss", S[-1], L[-1], 1)
    bad = scaled_entry(LIBS["ss"], "tspc_dffr", 1, "delay", S[-1], L[-1], factor,
                       tmp_path / "bad.lib")
    caught = {(p, figure) for p in GRID
              for figure in disagreeing(bad if p[1] == "ss" else libs[p[1]], p, simulated[p])}
    assert caught == {(point, "delay")}
