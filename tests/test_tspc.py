"""The TSPC flip-flops (cells/tspc.cdl) capture D on the rising CLK edge, and their views say so.

* Function (kit): the cells of the session's verified library build, Magic-extracted with
  parasitic C, simulated in ngspice at tt and ss on a schedule of vectors: D changing while
  CLK is low and while it is high, RN low at an edge (tspc_dffr). Q is read just before
  every rising edge and must equal the SPEC (written from the cells' description: Q <= D,
  Q <= D & RN at the rising edge), never the transistors. Icarus runs lib/shtick_hv.v on
  the same schedule and must agree.
* Views: the committed Liberty has an ff group per flip-flop with its arcs and checks.
"""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise.checks import read_liberty
from shtick.netlist.cdl import parse_cdl
from shtick.views.domino import classify
from shtick.views.tspc import Flop
from sims import icarus_samples

ROOT = Path(__file__).resolve().parents[1]
TSPC = ROOT / "cells" / "tspc.cdl"
LIB_DIR = ROOT / "lib"
CELLS = parse_cdl(TSPC)
CORNERS = ("tt", "ss")
LIBS = {k: LIB_DIR / f"{C.CORNERS[k].library}.lib" for k in CORNERS}

SPEC = {"tspc_dff": lambda v: v["D"],
        "tspc_dffr": lambda v: v["D"] & v["RN"]}

PERIOD_NS = 8.0
SLEW_NS = C.INDEX_SLEW_NS[2]
RAMP_NS = SLEW_NS * 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)
LOAD_PF = C.INDEX_LOAD_PF[C.CAP_POINT[1]]
LOGIC_HI, LOGIC_LO = 0.8, 0.2


def test_every_flop_is_classified_and_has_a_spec():
    assert {c.name for c in CELLS if classify(c) == "flop"} == set(SPEC)
    # the D flip-flops of the library (the divide-by-2 toggles: tests/test_div2_views.py)
    others = [c.name for c in parse_cdl(ROOT / "cells" / "library.list")
              if classify(c) == "flop" and not Flop(c).uses_state()]
    assert sorted(others) == sorted(SPEC)


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_switch_level_agrees_with_spec(cell):
    ff = Flop(cell)
    assert ff.clock == "CLK" and ff.edge == "rise"
    for v in ff.vectors():
        assert ff.next_q(v) == SPEC[cell.name](v), (cell.name, v)


def schedule(cell):
    """events {pin: [(t ns, level)]}, samples [(t ns, expected Q, label)], stop.
    Each cycle: CLK rises at k*P + P/2, falls at (k+1)*P. Data set in the low phase
    (at k*P + 1), and a second, wrong value during the high phase (k*P + P/2 + 1.5) that
    must not be captured. Q is read just before the next rising edge."""
    pins = [p for p in cell.pins if cell.directions.get(p) == "I" and p != "CLK"]
    vecs = []
    import itertools
    for a, b in itertools.product(itertools.product((0, 1), repeat=len(pins)), repeat=2):
        vecs.append((dict(zip(pins, a)), dict(zip(pins, b))))
    events = {p: [] for p in pins + ["CLK"]}
    level = {p: 0 for p in pins + ["CLK"]}
    samples = []

    def drive(t, vals):
        for p, x in vals.items():
            if level[p] != x:
                events[p].append((t, x))
                level[p] = x
    for k, (low, high) in enumerate(vecs):
        t0 = k * PERIOD_NS
        drive(t0 + 1.0, low)
        drive(t0 + PERIOD_NS / 2, {"CLK": 1})
        drive(t0 + PERIOD_NS / 2 + 1.5, high)
        drive(t0 + PERIOD_NS, {"CLK": 0})
        label = " ".join(f"{p}={low[p]}" for p in pins) + " then " + \
            " ".join(f"{p}={high[p]}" for p in pins)
        samples.append((t0 + PERIOD_NS / 2 + PERIOD_NS / 2 - 0.1, SPEC[cell.name](low),
                        f"edge {k}: {label}"))
        # and again, before the next rising edge (low phase: D moved, Q holds)
        samples.append((t0 + PERIOD_NS + PERIOD_NS / 2 - 0.2, SPEC[cell.name](low),
                        f"held {k}"))
    return events, samples, len(vecs) * PERIOD_NS + PERIOD_NS / 2


def _pwl(changes, vdd):
    pts, lvl = ["0 0"], 0
    for t, v in changes:
        pts += [f"{t - RAMP_NS / 2:.4f}n {vdd * lvl:.4g}", f"{t + RAMP_NS / 2:.4f}n {vdd * v:.4g}"]
        lvl = v
    return "PWL(" + " ".join(pts) + ")"


def spice_run(cell, corner, build_dir, work):
    from shtick.characterise.netlist import netlist_file
    events, samples, stop = schedule(cell)
    work, env = C.ngspice_dir(work)        # the kit's .spiceinit, one thread
    netlist = netlist_file(build_dir, cell, work / "cell.sp", source="pex")
    vdd = corner.vdd
    lines = [f"* {cell.name} at {corner.library}", f".lib {C.MODEL_LIB} {corner.section}",
             f".temp {corner.temp}", f".include {Path(netlist).name}",
             f"XDUT {' '.join(cell.pins)} {cell.name}",
             f"VVDD VDD 0 DC {vdd}", "VVSS VSS 0 DC 0", f"CL Q 0 {LOAD_PF}p"]
    lines += [f"V_{p} {p} 0 {_pwl(e, vdd)}" for p, e in events.items()]
    lines += [".control", "set noaskquit", f"tran 5p {stop:.4f}n 0 20p"]
    names = []
    for n, (t, _, _) in enumerate(samples):
        lines.append(f"meas tran y{n} find v(Q) at={t:.4f}n")
        names.append(f"$&y{n}")
    lines += [f'echo "{" ".join(names)}" > results.txt', "quit", ".endc", ".end"]
    (work / "f.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "f.sp"], cwd=work, env=env, capture_output=True,
                       text=True)
    res = work / "results.txt"
    assert p.returncode == 0 and res.exists(), p.stdout[-2000:] + p.stderr[-2000:]
    return samples, [float(x) for x in res.read_text().split()]


def digital(v, vdd):
    return 1 if v > LOGIC_HI * vdd else 0 if v < LOGIC_LO * vdd else "x"


def _build(cdl, out):
    """A fresh verified build of `cdl` into `out` (nothing kept from an earlier run); no
    abutment array: the damage is judged by simulation and LVS."""
    from shtick.build import build
    shutil.rmtree(out, ignore_errors=True)
    build(cdl, out, array=False)
    return json.loads((out / "build.json").read_text())


@pytest.fixture(scope="session")
def built(library, clean_library):
    """The session's verified library build (conftest.py), which holds the TSPC cells."""
    assert {c.name for c in CELLS} <= set(library["report"]["cells"])
    return clean_library


def _mismatches(cell, corner, build_dir, work):
    samples, volts = spice_run(cell, C.CORNERS[corner], build_dir, work)
    vdd = C.CORNERS[corner].vdd
    assert len(volts) == len(samples)
    return [(label, f"{v:.3f} V", want) for (_, want, label), v in zip(samples, volts)
            if digital(v, vdd) != want]


@pytest.mark.kit
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_extracted_flop_captures_on_the_rising_edge(cell, corner, built, tmp_path):
    bad = _mismatches(cell, corner, built, tmp_path)
    assert not bad, f"{cell.name} at {corner}: {bad}"


def icarus_run(cell, lib_v, work):
    events, samples, _ = schedule(cell)
    pins = list(events)
    body = [f"    {p} = 1'b0;" for p in pins]
    timeline = sorted([(t, f"{p} = 1'b{v};") for p, e in events.items() for t, v in e]
                      + [(t, f'$display("%0d %b", {n}, Q);') for n, (t, _, _) in enumerate(samples)])
    now = 0.0
    for t, stmt in timeline:
        body.append(f"    #{t - now:.4f} {stmt}")
        now = t
    ports = [p for p in cell.pins if cell.directions.get(p) in ("I", "O")]
    tb = (["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(pins)};", "  wire Q;",
           f"  {cell.name} dut ({', '.join(f'.{p}({p})' for p in ports)});", "  initial begin"]
          + body + ["    $finish;", "  end", "endmodule", ""])
    got = icarus_samples(lib_v, tb, work, 1, len(samples), specify=False)
    return samples, [g and g[0] for g in got]


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_verilog_model_captures_on_the_rising_edge(cell, tmp_path):
    samples, got = icarus_run(cell, LIB_DIR / "shtick_hv.v", tmp_path)
    bad = [(label, g, want) for (_, want, label), g in zip(samples, got) if g != want]
    assert not bad, bad


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_flops_are_ff_groups(corner):
    lib = read_liberty(LIBS[corner])
    for cell in CELLS:
        ff = Flop(cell)
        g = lib.get_group("cell", cell.name)
        f = g.get_group("ff")
        assert f.args == ["IQ", "IQN"]
        assert str(f["clocked_on"]).strip('"') == "CLK"
        assert str(f["next_state"]).strip('"') == ff.next_state()
        clk = g.get_group("pin", "CLK")
        assert float(clk["min_pulse_width_high"]) > 0 and float(clk["min_pulse_width_low"]) > 0
        q = g.get_group("pin", "Q")
        (t,) = q.get_groups("timing")
        assert str(t["timing_type"]) == "rising_edge"
        assert t.get_group("cell_rise").get_array("values").shape == (7, 7)
        for p in ff.inputs:
            kinds = {str(x["timing_type"]) for x in g.get_group("pin", p).get_groups("timing")}
            assert kinds == {"setup_rising", "hold_rising"}, (cell.name, p)
        assert len(g.get_groups("leakage_power")) == 2 ** len(ff.logic.inputs)
        assert max(float(x["value"]) for x in g.get_groups("leakage_power")) < 1e5


def swapped_cdl(SWAPPED):
    """tspc_dff with D and CLK swapped on its transistors (pins and names unchanged)."""
    text = next(c for c in CELLS if c.name == "tspc_dff").text
    lines = []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][:1] in "Mm" and len(f) > 4:
            f[1:5] = [{"D": "CLK", "CLK": "D"}.get(x, x) for x in f[1:5]]
            ln = " ".join(f)
        lines.append(ln)
    SWAPPED.mkdir(parents=True, exist_ok=True)
    path = SWAPPED / "tspc_dff_swapped.cdl"
    text = "\n".join(lines) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


@pytest.mark.kit
@pytest.mark.damage(8, "D and CLK swapped on the TSPC DFF (tspc_dff)",
                    "extracted ngspice vs the spec, and kit LVS against the true schematic")
def test_swapped_d_and_clk_caught(tmp_path):
    from shtick.verify.context import lvs_cdl
    from shtick.verify.kit_lvs import run_lvs
    SWAPPED = tmp_path / "swapped"
    cdl = swapped_cdl(SWAPPED)
    _build(cdl, SWAPPED / "build")
    cell = next(c for c in parse_cdl(cdl) if c.name == "tspc_dff")
    true = next(c for c in CELLS if c.name == "tspc_dff")
    bad = {k: _mismatches(cell, k, SWAPPED / "build", tmp_path / k) for k in CORNERS}
    assert all(bad.values()), "the swapped flop passed the simulation test"
    ref = tmp_path / "true.cdl"
    ref.write_text(lvs_cdl(true, "tspc_dff__ctx"))
    gds = SWAPPED / "build" / "work" / "ctx" / "verify.gds"
    r = run_lvs(str(gds), str(ref), "tspc_dff__ctx", str(tmp_path / "lvs"))
    assert r["match"] is False, r


@pytest.mark.kit
def test_true_flop_passes_lvs_the_same_way(built, tmp_path):
    """The same LVS call on the undamaged build matches (the check can pass)."""
    from shtick.verify.context import lvs_cdl
    from shtick.verify.kit_lvs import run_lvs
    true = next(c for c in CELLS if c.name == "tspc_dff")
    ref = tmp_path / "true.cdl"
    ref.write_text(lvs_cdl(true, "tspc_dff__ctx"))
    r = run_lvs(str(built / "work" / "ctx" / "verify.gds"), str(ref), "tspc_dff__ctx",
                str(tmp_path / "lvs"))
    assert r["match"] is True, r
