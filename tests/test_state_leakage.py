"""Leakage of the cells that keep their state on dynamic nodes (tspc_dff, tspc_dffr,
tspc_div2, tspc_div23), held against a bench written here: the case of
tests/fixtures/div23_static_power/README.md (tspc_div23's static power against its Liberty),
the same bench on the other cells.

The bench, one transient of about 2 us per cell, corner and clock level on the cell's
Magic-extracted netlist of this session's fresh build (conftest.py), ngspice with the kit's
models: the clock runs six cycles of 5 ns (0.05 ns edges) with the data inputs held
(tspc_div23: P = 0, MODIN = 1, the case's; the flip-flops: D = 1, RN = 1), then stays low,
or after one more rising edge high, for 2 us; 5 fF on every output. Its figures:

  * the supply's power averaged over the last 30 ns: the case's figure;
  * the cell's dissipation at the end of the hold: an operating point with every node of
    the cell (the netlist's cards written out flat) set by a source to the level the
    transient left it at, and the power all the sources deliver there (in DC that is the
    power the devices dissipate; capacitors carry no current).

The Liberty states the dissipation (docs/dynamic-views.md; shtick/characterise/stopped.py
says why not the supply's average: it carries the drift of the nodes and the charge the
clock pumped above VDD, and is negative in many of these cells' states). The Liberty's
leakage_power whose `when` holds at the bench's pins (the clock, the data inputs and the
outputs read at the end) must be within a factor TOL of the bench's dissipation, at every
corner and both clock levels. TOL is sqrt(2): the largest factor for which a figure twice or
half the true one can never pass while the true one does (if the true figure is within
sqrt(2) of the bench, twice or half of it is more than sqrt(2) away). The Liberty and this
bench reach their states by different runs (the characterisation's is shtick's own: other
edge counts, the data set before the clock); they agree within 16 % here, but at
the points the unmet list's row leakage-tspc-apart names (a few pW, where the run's
history moves the figure more than that).

The flip-flops are held with D = 1: with D = 0 and the clock high their figure is a few pW
at tt that moves by a third with such details of the run (a drooping node near a device's
threshold), too close to the tolerance for a gate.

The case's README states the supply's average its own run saw at tt (182 pW with CLK low,
3.98 nW with CLK high) and expects the Liberty within a factor of 2 of such a bench: the
committed Liberty is held to those figures with that factor, and the bench must reach the
case's two states. The supply's average of this bench is reported, not judged: it moves
more than fivefold at tt with nothing but the order of the extracted netlist's cards (177
against 995 pW with CLK low; the dissipation 134 against 136 pW), so the netlist is put in
one canonical order (shtick.characterise.dynamic.canonical_netlist, as the
characterisation's) and every run of this file is the same.
"""
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shtick.characterise import corners as C
from shtick.characterise.checks import read_liberty
from shtick.characterise.dynamic import canonical_netlist
from shtick.cores import jobs
from shtick.extract.pex import pex_netlist
from shtick.netlist.cdl import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "div23_static_power" / "README.md"
LIBS = {k: ROOT / "lib" / f"{C.CORNERS[k].library}.lib" for k in C.CORNERS}
CELLS = {c.name: c for c in parse_cdl(ROOT / "cells" / "library.list")}

# the bench (the case's)
PERIOD_S, EDGE_S, CYCLES = 5e-9, 0.05e-9, 6
HOLD_S, AVG_S, LOAD_F = 2e-6, 30e-9, 5e-15
# pA currents: ngspice's default absolute current (1 pA) and charge (1e-14 C) tolerances
# leave errors of hundreds of pW in the supply's average and move the drifting nodes
OPTIONS = ".options abstol=1e-15 chgtol=1e-17"
TOL = math.sqrt(2)
CASE_FACTOR = 2.0           # the case's README: "within a factor of 2 of such a bench"
CASE_STATES = {0: {"CLKOUT": 0, "MODOUT": 1}, 1: {"CLKOUT": 1, "MODOUT": 0}}   # its a and b

# cell: (clock, held data inputs, outputs)
BENCHES = {"tspc_div23": ("CLK", {"P": 0, "MODIN": 1}, ["CLKOUT", "MODOUT"]),
           "tspc_dff": ("CLK", {"D": 1}, ["Q"]),
           "tspc_dffr": ("CLK", {"D": 1, "RN": 1}, ["Q"]),
           "tspc_div2": ("CLK", {}, ["Q", "QN"])}
POINTS = [(cell, corner, high) for cell in BENCHES for corner in C.CORNERS for high in (0, 1)]


def _ids(p):
    return f"{p[0]}-{p[1]}-{'high' if p[2] else 'low'}"


# -- the bench ------------------------------------------------------------------------------
def flat_cards(netlist, name):
    """(pins, device and capacitor cards, the other nodes) of `.subckt name`."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M | re.I)
    assert m, f"{netlist}: no .subckt {name}"
    pins, cards = m.group(1).split(), []
    for line in text[m.end():].splitlines():
        if line.lower().startswith(".ends"):
            break
        if line.strip() and not line.startswith("*"):
            cards.append(line)
    nodes = set()
    for c in cards:
        f = c.split()
        assert f[0][0] in "XxCc", f"{name}: card {f[0]} is neither a device nor a capacitor"
        nodes.update(f[1:5] if f[0][0] in "Xx" else f[1:3])
    return pins, cards, sorted(n for n in nodes if n not in pins and n != "0")


def _ngspice(work, env, name, lines):
    import subprocess
    (work / name).write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", name], cwd=work, env=env, capture_output=True,
                       text=True)
    got = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", p.stdout, re.M))
    assert p.returncode == 0 and got, p.stdout[-2000:] + p.stderr[-2000:]
    return got


def stopped_clock(netlist, cell, corner, high, work):
    """(supply's average W, dissipation W, {pin: 0/1}) of the bench."""
    clock, data, outputs = BENCHES[cell]
    co = C.CORNERS[corner]
    v = co.vdd
    work, env = C.ngspice_dir(work)
    _pins, cards, inner = flat_cards(netlist, cell)
    pts = [(0.0, 0.0)]
    for k in range(CYCLES + high):
        rise = k * PERIOD_S + PERIOD_S / 2
        pts += [(rise, 0.0), (rise + EDGE_S, v)]
        if k < CYCLES:
            pts += [(rise + PERIOD_S / 2, v), (rise + PERIOD_S / 2 + EDGE_S, 0.0)]
    stop = pts[-1][0] + HOLD_S
    head = [f"* {cell} with its clock stopped", f".lib {C.MODEL_LIB} {co.section}",
            f".temp {co.temp}", OPTIONS, f"VVDD VDD 0 DC {v}", "VVSS VSS 0 DC 0"] + cards
    head += [f"V{p} {p} 0 DC {v * b}" for p, b in data.items()]
    nodes = inner + outputs
    tran = head + [f"VCLK {clock} 0 PWL(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + ")"]
    tran += [f"CL{o} {o} 0 {LOAD_F}" for o in outputs]
    tran += [".control", "set noaskquit", f"tran 10p {stop + 1e-9:.6g} 0 3n",
             f"meas tran iavg avg i(VVDD) from={stop - AVG_S:.6g} to={stop:.6g}"]
    tran += [f"meas tran n{k} find v({n}) at={stop:.6g}" for k, n in enumerate(nodes)]
    tran += ["set numdgt=12", "print iavg " + " ".join(f"n{k}" for k in range(len(nodes))),
             "quit", ".endc", ".end"]
    got = _ngspice(work, env, "tran.sp", tran)
    supply = -float(got["iavg"]) * v
    level = {n: float(got[f"n{k}"]) for k, n in enumerate(nodes)}
    clk = v * high
    op = head + [f"VCLK {clock} 0 DC {clk}"]
    op += [f"VN{k} {n} 0 DC {level[n]:.12g}" for k, n in enumerate(nodes)]
    power = [f"i(VVDD)*{v}", f"i(VCLK)*{clk}"] + [f"i(V{p})*{v * b}" for p, b in data.items()]
    power += [f"i(VN{k})*{level[n]:.12g}" for k, n in enumerate(nodes)]
    op += [".control", "set noaskquit", "op", f"let dis = -({' + '.join(power)})",
           "set numdgt=12", "print dis", "quit", ".endc", ".end"]
    dissipation = float(_ngspice(work, env, "op.sp", op)["dis"])
    for o in outputs:
        assert min(abs(level[o]), abs(level[o] - v)) < 0.1 * v, \
            f"{cell} {corner}: {o} at {level[o]:.3g} V after the hold"
    pins = {clock: high, **data, **{o: int(level[o] > v / 2) for o in outputs}}
    return supply, dissipation, pins


@pytest.fixture(scope="module")
def benches(clean_library, tmp_path_factory):
    """{(cell, corner, high): (supply W, dissipation W, pins)} of every point."""
    nets = {}
    for cell in BENCHES:
        d = tmp_path_factory.mktemp(f"pex_{cell}")
        path, _ = pex_netlist(clean_library, cell, d / "cell.sp", run_dir=d / "run")
        nets[cell] = canonical_netlist(path)
    work = tmp_path_factory.mktemp("stopped")

    def one(p):
        cell, corner, high = p
        return stopped_clock(nets[cell], cell, corner, high, work / _ids(p))
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        return dict(zip(POINTS, ex.map(one, POINTS)))


# -- the Liberty ----------------------------------------------------------------------------
def holds(when, pins):
    """Does the Liberty condition `when` ("CLK&!P&...") hold at `pins` {pin: 0/1}?"""
    out = True
    for term in when.strip('"').split("&"):
        neg = term.startswith("!")
        out &= pins[term.lstrip("!")] == (0 if neg else 1)
    return out


def liberty_leakage(lib_path, cell, pins):
    """pW of the one leakage_power group of `cell` whose condition holds at `pins`."""
    g = read_liberty(lib_path).get_group("cell", cell)
    found = [float(x["value"]) for x in g.get_groups("leakage_power")
             if holds(str(x["when"]), pins)]
    assert len(found) == 1, f"{cell}: {len(found)} leakage_power groups hold at {pins}"
    return found[0]


def agrees(liberty_pw, bench_pw, tol=TOL):
    """The Liberty's figure within a factor `tol` of the bench's (both positive)."""
    assert liberty_pw > 0 and bench_pw > 0, (liberty_pw, bench_pw)
    return abs(math.log(liberty_pw / bench_pw)) <= math.log(tol)


def scaled_copy(lib_path, cell, pins, factor, out):
    """A copy of the Liberty with `cell`'s leakage_power group that holds at `pins` scaled
    by `factor` (the cell_leakage_power and every other group as they are)."""
    text = Path(lib_path).read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]

    def scale(m):
        when = re.search(r'when : "([^"]*)"', m.group(0)).group(1)
        if not holds(when, pins):
            return m.group(0)
        return re.sub(r"value : ([-+\d.eE]+);",
                      lambda v: f"value : {float(v.group(1)) * factor:.6g};", m.group(0))
    new = re.sub(r"leakage_power \(\) \{[^{}]*\}", scale, body)
    assert new != body
    out.write_text(text[:start] + new + text[end:])
    return out


# -- the checks -----------------------------------------------------------------------------
# Points whose Liberty figure is not within TOL of the bench are rows of the unmet list (its
# row APART_ROW names them in `points`); a point leaves the row when it agrees.
APART_ROW = "leakage-tspc-apart"


def apart(root=ROOT):
    rows = tomllib.loads((root / "unmet.toml").read_text())["row"]
    return {tuple(p) for r in rows if r["id"] == APART_ROW for p in r["points"]}


@pytest.mark.parametrize("point", POINTS, ids=_ids)
def test_liberty_leakage_is_the_stopped_cells_dissipation(point, benches):
    cell, corner, high = point
    supply, dis, pins = benches[point]
    lib = liberty_leakage(LIBS[corner], cell, pins)
    what = (f"{cell} {corner} {pins}: Liberty {lib:.4g} pW, the stopped cell dissipates "
            f"{dis * 1e12:.4g} pW (supply's average {supply * 1e12:.4g} pW)")
    if point in apart():
        assert not agrees(lib, dis * 1e12), \
            f"{what}: within sqrt(2) now, take {list(point)} out of unmet.toml's {APART_ROW}"
    else:
        assert agrees(lib, dis * 1e12), what


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["doubled", "halved"])
@pytest.mark.damage(39, "Liberty of a cell that keeps its state on dynamic nodes with one "
                    "leakage state doubled or halved",
                    "its leakage against the stopped-clock bench within sqrt(2)")
def test_a_liberty_leakage_twice_or_half_off_is_caught(factor, benches, tmp_path):
    for (cell, corner, high), (_s, dis, pins) in benches.items():
        if (cell, corner, high) in apart():      # already off: a row of the unmet list
            continue
        bad = scaled_copy(LIBS[corner], cell, pins, factor, tmp_path / f"{cell}_{corner}.lib")
        assert not agrees(liberty_leakage(bad, cell, pins), dis * 1e12), (cell, corner, high)


# the gate, on the measured figure of the case's clock-high state at tt
GATE_POINT = ("tspc_div23", "tt", 1)
GATE = ("stopped-clock leakage", "Liberty within a factor sqrt(2) of the bench's dissipation")


@pytest.mark.parametrize("factor, expect", [
    pytest.param(TOL * 1.01, False, id="above-past",
                 marks=pytest.mark.gate(*GATE, "1.01 x sqrt(2) above", "fail")),
    pytest.param(TOL / 1.01, True, id="above-inside",
                 marks=pytest.mark.gate(*GATE, "sqrt(2) / 1.01 above", "pass")),
    pytest.param(1 / TOL * 1.01, True, id="below-inside",
                 marks=pytest.mark.gate(*GATE, "sqrt(2) / 1.01 below", "pass")),
    pytest.param(1 / TOL / 1.01, False, id="below-past",
                 marks=pytest.mark.gate(*GATE, "1.01 x sqrt(2) below", "fail")),
])
def test_leakage_gate_at_its_limit(factor, expect, benches, tmp_path):
    _s, dis, pins = benches[GATE_POINT]
    cell, corner, _ = GATE_POINT
    # the Liberty's figure set to the bench's times `factor`, through a copy
    lib = liberty_leakage(LIBS[corner], cell, pins)
    bad = scaled_copy(LIBS[corner], cell, pins, dis * 1e12 * factor / lib, tmp_path / "g.lib")
    assert agrees(liberty_leakage(bad, cell, pins), dis * 1e12) is expect


def case_figures():
    """{clock level: pW} the case's README states as seen (its table's second column)."""
    units = {"pW": 1.0, "nW": 1e3}
    out = {}
    for line in CASE.read_text().splitlines():
        m = re.match(r"\| (a|b): CLK (low|high)[^|]*\| ([\d.]+) (pW|nW)", line)
        if m:
            out[1 if m.group(2) == "high" else 0] = float(m.group(3)) * units[m.group(4)]
    assert set(out) == {0, 1}, out
    return out


def test_case_states_and_figures(benches):
    """The case's bench at tt reaches its states (a: CLK low, CLKOUT 0, MODOUT 1; b: CLK
    high, CLKOUT 1, MODOUT 0), and the Liberty's figure of each is within the README's
    factor of 2 of the figure the README states."""
    seen = case_figures()
    for high, want in CASE_STATES.items():
        _s, _d, pins = benches[("tspc_div23", "tt", high)]
        assert {o: pins[o] for o in want} == want, pins
        lib = liberty_leakage(LIBS["tt"], "tspc_div23", pins)
        assert agrees(lib, seen[high], CASE_FACTOR), (high, lib, seen[high])
