"""Leakage of the cells that keep their state on dynamic nodes (tspc_dff, tspc_dffr,
tspc_div2, tspc_div23), every state of every leakage_power group of their Liberty at every
corner, held against a bench written here: the case of
tests/fixtures/div23_static_power/README.md (tspc_div23's static power against its Liberty),
the same bench on every state of the four cells.

The bench, one transient of about 2 us per state and corner on the cell's Magic-extracted
netlist of this session's fresh build (conftest.py), ngspice with the kit's models: the clock
runs cycles of 5 ns (0.05 ns edges), one rising edge per data vector of the state's
stimulus, the vector set a quarter period before its edge; then the clock stays high after
its last rising edge, or returns low once, for 2 us; 5 fF on every output. Its figures:

  * the supply's power averaged over the last 30 ns: the case's figure;
  * the cell's dissipation at the end of the hold: an operating point with every node of
    the cell (the netlist's cards written out flat) set by a source to the level the
    transient left it at, and the power all the sources deliver there (in DC that is the
    power the devices dissipate; capacitors carry no current). Those sources trade
    nanoamperes through the conducting devices: their currents must sum to zero within
    BALANCE of the figure over VDD.

The stimulus of each state is chosen here, from the state's `when` in the Liberty (its clock
level, its data levels and, for the dividers, its outputs), not from the characterisation:

  * tspc_dff, tspc_dffr: the state's data held for six rising edges;
  * tspc_div2: six and seven rising edges at each clock level (the two stored values);
  * tspc_div23: the synchronising word SYNC (any state to CLKOUT = MODOUT = 0), then six to
    eight edges with one data vector held, picked with the cell's next-state function as
    cells/divider.cdl states it (A' = !A & !(P & C), C' = MODIN & A; CLKOUT = A, MODOUT =
    C): the state's own data where holding them reaches its outputs (18 of the 24 states);
    else the same with MODIN the other way, and the state's data set a quarter period after
    the last clock edge (C = 1 needs MODIN = 1 at the edge, so MODOUT high with MODIN low is
    reached only so; and with P = 0, MODIN = 1 the cell never stores CLKOUT = MODOUT = 0).

Every run must reach the `when` it was chosen for, read at the pins at the end of the hold
(the outputs within 10 % of a rail), and every leakage_power group of the four cells must be
reached. The Liberty states the dissipation (docs/dynamic-views.md;
shtick/characterise/stopped.py says why not the supply's average: it carries the drift of
the nodes and the charge the clock pumped above VDD, and is negative in many of these cells'
states). Each state's leakage_power must be within a factor TOL of the bench's dissipation.
TOL is sqrt(2): the largest factor for which a figure twice or half the true one can never
pass while the true one does (if the true figure is within sqrt(2) of the bench, twice or
half of it is more than sqrt(2) away). The Liberty and this bench reach their states by
different runs (the characterisation's is shtick's own: other edge counts, the data set
before the clock, the last data change just after the clock edge); every state agrees.

The case's README states the supply's average its own run saw at tt (182 pW with CLK low,
3.98 nW with CLK high) and expects the Liberty within a factor of 2 of such a bench: the
committed Liberty is held to those figures with that factor, and the bench must reach the
case's two states with its data (P = 0, MODIN = 1) held. The supply's average of this bench
is reported, not judged: it moves more than fivefold at tt with nothing but the order of the
extracted netlist's cards (177 against 995 pW with CLK low; the dissipation 134 against
136 pW), so the netlist is put in one canonical order
(shtick.characterise.dynamic.canonical_netlist, as the characterisation's) and every run of
this file is the same.

Damaged Liberties: any one state doubled or halved (a copy per state, its figure scaled) is
the only state that fails; tests/fixtures/leakage_state_doubled/ (a state of tspc_div23 the
held data cannot reach, doubled with the cell's mean and the datasheet changed to agree) and
tests/cases/leakage_state_halved.patch (tspc_dff at tt with D = 0 and the clock high, halved
so) applied to copies of lib/ each fail that one state.
"""
import functools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from patches import patched_copy
from shtick.characterise import corners as C
from shtick.characterise.dynamic import canonical_netlist
from shtick.cores import jobs
from shtick.extract.pex import pex_netlist

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "div23_static_power" / "README.md"
DOUBLED = ROOT / "tests" / "fixtures" / "leakage_state_doubled" / "doubled-state.patch"
HALVED = ROOT / "tests" / "cases" / "leakage_state_halved.patch"
LIBS = {k: ROOT / "lib" / f"{C.CORNERS[k].library}.lib" for k in C.CORNERS}

# the bench (the case's)
PERIOD_S, EDGE_S, CYCLES = 5e-9, 0.05e-9, 6
HOLD_S, AVG_S, LOAD_F = 2e-6, 30e-9, 5e-15
DATA_LEAD_S = PERIOD_S / 4      # a data vector this long before its rising edge
DATA_AFTER_S = PERIOD_S / 4     # the state's own data this long after the last clock edge
# pA currents: ngspice's default absolute current (1 pA) and charge (1e-14 C) tolerances
# leave errors of hundreds of pW in the supply's average and move the drifting nodes; Gear's
# method: under the trapezoidal rule a node a conducting device holds rings about its level
# at the hold's nanosecond steps and ends it up to a hundred microvolts off, which the
# operating point turns into tens of pW (tspc_div2 at tt, clock high, Q low: 66.4 pW
# against 44.1)
OPTIONS = ".options abstol=1e-15 chgtol=1e-17 method=gear"
BALANCE = 0.01                  # the op's source currents sum to zero within this x figure/VDD
TOL = math.sqrt(2)
CASE_FACTOR = 2.0           # the case's README: "within a factor of 2 of such a bench"
CASE_DATA = {"P": 0, "MODIN": 1}
CASE_STATES = {0: {"CLKOUT": 0, "MODOUT": 1}, 1: {"CLKOUT": 1, "MODOUT": 0}}   # its a and b

# cell: (clock, data inputs, outputs)
BENCHES = {"tspc_div23": ("CLK", ["P", "MODIN"], ["CLKOUT", "MODOUT"]),
           "tspc_dff": ("CLK", ["D"], ["Q"]),
           "tspc_dffr": ("CLK", ["D", "RN"], ["Q"]),
           "tspc_div2": ("CLK", [], ["Q", "QN"])}


# -- the Liberty ----------------------------------------------------------------------------
def cell_text(lib_path, cell):
    """The text of `cell`'s group in a Liberty (ours: cells at two spaces' indent)."""
    text = Path(lib_path).read_text()
    start = text.index(f"\n  cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = text.rfind("}", 0, len(text)) if end < 0 else end
    return text, start, end


def liberty_states(lib_path, cell):
    """{when: pW} of `cell`'s leakage_power groups (its group alone is parsed)."""
    text, start, end = cell_text(lib_path, cell)
    return _states(text[start:end])


@functools.lru_cache(maxsize=None)
def _states(body):
    g = parse_liberty("library (x) {" + body + "\n}\n").get_groups("cell")[0]
    out = {}
    for x in g.get_groups("leakage_power"):
        when = str(x["when"]).strip('"')
        assert when not in out, f"{g.args[0]}: two leakage_power groups of {when}"
        out[when] = float(x["value"])
    return out


def holds(when, pins):
    """Does the Liberty condition `when` ("CLK&!P&...") hold at `pins` {pin: 0/1}?"""
    out = True
    for term in when.strip('"').split("&"):
        neg = term.startswith("!")
        out &= pins[term.lstrip("!")] == (0 if neg else 1)
    return out


def levels(when):
    """{pin: 0/1} of a Liberty condition."""
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&")}


def agrees(liberty_pw, bench_pw, tol=TOL):
    """The Liberty's figure within a factor `tol` of the bench's (both positive)."""
    assert liberty_pw > 0 and bench_pw > 0, (liberty_pw, bench_pw)
    return abs(math.log(liberty_pw / bench_pw)) <= math.log(tol)


def scaled_copy(lib_path, cell, when, factor, out):
    """A copy of the Liberty with `cell`'s leakage_power group of `when` scaled by `factor`
    (the cell_leakage_power and every other group as they are)."""
    text, start, end = cell_text(lib_path, cell)
    body = text[start:end]

    def scale(m):
        if re.search(r'when : "([^"]*)"', m.group(0)).group(1) != when:
            return m.group(0)
        return re.sub(r"value : ([-+\d.eE]+);",
                      lambda v: f"value : {float(v.group(1)) * factor:.6g};", m.group(0))
    new = re.sub(r"leakage_power \(\) \{[^{}]*\}", scale, body)
    assert new != body
    out.write_text(text[:start] + new + text[end:])
    return out


# the states: every leakage_power group of the four cells in the committed Liberty
POINTS = [(cell, corner, when) for cell in BENCHES for corner in C.CORNERS
          for when in liberty_states(LIBS[corner], cell)]


def _ids(p):
    return f"{p[0]}-{p[1]}-{p[2]}"


# -- the stimuli ----------------------------------------------------------------------------
def div23_next(state, vec):
    """tspc_div23's next (A, C) (CLKOUT, MODOUT), as cells/divider.cdl states it."""
    a, c = state
    return int(not a and not (vec["P"] and c)), int(vec["MODIN"] and a)


SYNC = [{"P": 1, "MODIN": 0}, {"P": 1, "MODIN": 1}, {"P": 1, "MODIN": 0}]


def div23_stimulus(when):
    """(data vector per rising edge, the state's data) that leave tspc_div23 in `when`."""
    lv = levels(when)
    final = {p: lv[p] for p in ("P", "MODIN")}
    want = (lv["CLKOUT"], lv["MODOUT"])
    for lead in (final, {**final, "MODIN": 1 - final["MODIN"]}):
        s = (0, 0)
        for n in range(1, CYCLES + 3):
            s = div23_next(s, lead)
            if n >= CYCLES and s == want:
                return SYNC + [lead] * n, final
    raise AssertionError(f"tspc_div23 {when}: no stimulus of this bench reaches it")


def stimuli(cell, whens):
    """[(vectors, final data, clock level, the `when` it must reach or None)] of a cell:
    every `when` of its Liberty reached by one of them."""
    clock, data, _outputs = BENCHES[cell]
    if cell == "tspc_div2":       # the stored value: whichever six or seven edges leave
        return [([{}] * n, {}, high, None) for high in (0, 1) for n in (CYCLES, CYCLES + 1)]
    out = []
    for when in whens:
        lv = levels(when)
        if cell == "tspc_div23":
            vecs, final = div23_stimulus(when)
        else:
            final = {p: lv[p] for p in data}
            vecs = [final] * CYCLES
        out.append((vecs, final, lv[clock], when))
    return out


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


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in points) + ")"


def waves(vecs, final, high, v):
    """(clock PWL points, {data pin: PWL points}, end of the last edge) of a run."""
    clk = [(0.0, 0.0)]
    data = {p: [(0.0, v * x)] for p, x in (vecs[0] if vecs else final).items()}

    def set_data(t, vec):
        for p, x in vec.items():
            if data[p][-1][1] != v * x:
                data[p] += [(t, data[p][-1][1]), (t + EDGE_S, v * x)]
    last = 0.0
    for k, vec in enumerate(vecs):
        rise = k * PERIOD_S + PERIOD_S / 2
        if k:
            set_data(rise - DATA_LEAD_S, vec)
        clk += [(rise, 0.0), (rise + EDGE_S, v)]
        last = rise + EDGE_S
        if k < len(vecs) - 1 or not high:
            fall = rise + PERIOD_S / 2
            clk += [(fall, v), (fall + EDGE_S, 0.0)]
            last = fall + EDGE_S
    set_data(last + DATA_AFTER_S, final)
    end = max([last] + [pts[-1][0] for pts in data.values()])
    return clk, data, end


def stopped_clock(netlist, cell, corner, run, work):
    """(supply's average W, dissipation W, {pin: 0/1}) of one run of the bench."""
    vecs, final, high, _want = run
    clock, _data, outputs = BENCHES[cell]
    co = C.CORNERS[corner]
    v = co.vdd
    work, env = C.ngspice_dir(work)
    _pins, cards, inner = flat_cards(netlist, cell)
    clk, data, end = waves(vecs, final, high, v)
    stop = end + HOLD_S
    head = [f"* {cell} with its clock stopped", f".lib {C.MODEL_LIB} {co.section}",
            f".temp {co.temp}", OPTIONS, f"VVDD VDD 0 DC {v}", "VVSS VSS 0 DC 0"] + cards
    nodes = inner + outputs
    tran = head + [f"VCLK {clock} 0 {_pwl(clk)}"]
    tran += [f"V{p} {p} 0 {_pwl(pts)}" for p, pts in data.items()]
    tran += [f"CL{o} {o} 0 {LOAD_F}" for o in outputs]
    tran += [".control", "set noaskquit", f"tran 10p {stop + 1e-9:.6g} 0 3n",
             f"meas tran iavg avg i(VVDD) from={stop - AVG_S:.6g} to={stop:.6g}"]
    tran += [f"meas tran n{k} find v({n}) at={stop:.6g}" for k, n in enumerate(nodes)]
    tran += ["set numdgt=12", "print iavg " + " ".join(f"n{k}" for k in range(len(nodes))),
             "quit", ".endc", ".end"]
    got = _ngspice(work, env, "tran.sp", tran)
    supply = -float(got["iavg"]) * v
    level = {n: float(got[f"n{k}"]) for k, n in enumerate(nodes)}
    pins = {clock: high, **final}
    op = head + [f"VCLK {clock} 0 DC {v * high}"]
    op += [f"V{p} {p} 0 DC {v * x}" for p, x in final.items()]
    op += [f"VN{k} {n} 0 DC {level[n]:.12g}" for k, n in enumerate(nodes)]
    power = [f"i(VVDD)*{v}"] + [f"i(V{p})*{v * x}" for p, x in pins.items()]
    power += [f"i(VN{k})*{level[n]:.12g}" for k, n in enumerate(nodes)]
    every = ["i(VVDD)", "i(VVSS)"] + [f"i(V{p})" for p in pins] + \
        [f"i(VN{k})" for k in range(len(nodes))]
    op += [".control", "set noaskquit", "op", f"let dis = -({' + '.join(power)})",
           f"let bal = {' + '.join(every)}", "set numdgt=12", "print dis bal", "quit",
           ".endc", ".end"]
    got = _ngspice(work, env, "op.sp", op)
    dissipation, balance = float(got["dis"]), float(got["bal"])
    assert abs(balance) * v <= BALANCE * abs(dissipation), \
        f"{cell} {corner}: the op's source currents sum to {balance:.3g} A"
    for o in outputs:
        assert min(abs(level[o]), abs(level[o] - v)) < 0.1 * v, \
            f"{cell} {corner}: {o} at {level[o]:.3g} V after the hold"
    pins.update({o: int(level[o] > v / 2) for o in outputs})
    return supply, dissipation, pins


@pytest.fixture(scope="module")
def benches(clean_library, tmp_path_factory):
    """{(cell, corner, when): (supply W, dissipation W, pins)} of every state: each run
    placed at the one `when` of its cell's Liberty that holds at its pins."""
    work = tmp_path_factory.mktemp("stopped")

    def extract(cell):
        d = work / f"pex_{cell}"
        path, _ = pex_netlist(clean_library, cell, d / "cell.sp", run_dir=d / "run")
        return canonical_netlist(path)
    runs = []
    for cell in BENCHES:
        for corner in C.CORNERS:
            whens = [p[2] for p in POINTS if p[:2] == (cell, corner)]
            runs += [(cell, corner, whens, r) for r in stimuli(cell, whens)]
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        nets = dict(zip(BENCHES, ex.map(extract, BENCHES)))

        def one(n):
            cell, corner, _w, run = runs[n]
            return stopped_clock(nets[cell], cell, corner, run, work / f"{cell}_{corner}_{n}")
        got = list(ex.map(one, range(len(runs))))
    out = {}
    for (cell, corner, whens, run), res in zip(runs, got):
        pins = res[2]
        if cell in ("tspc_dff", "tspc_dffr"):      # Q = D (& RN), cells/tspc.cdl
            assert pins["Q"] == min(pins[p] for p in BENCHES[cell][1]), (cell, corner, pins)
        if cell == "tspc_div2":
            assert pins["QN"] == 1 - pins["Q"], (cell, corner, pins)
        at = [w for w in whens if holds(w, res[2])]
        assert len(at) == 1, f"{cell} {corner}: {len(at)} leakage_power groups hold at {res[2]}"
        assert run[3] in (None, at[0]), \
            f"{cell} {corner}: the run chosen for {run[3]} reached {at[0]} ({res[2]})"
        assert (cell, corner, at[0]) not in out, f"{cell} {corner}: {at[0]} reached twice"
        out[(cell, corner, at[0])] = res
    return out


def failing(libs, benches):
    """{(cell, corner, when)} of the states whose leakage_power in `libs` {corner: path} is
    not within TOL of the bench's dissipation."""
    bad = set()
    for (cell, corner, when), (_s, dis, _p) in benches.items():
        if not agrees(liberty_states(libs[corner], cell)[when], dis * 1e12):
            bad.add((cell, corner, when))
    return bad


# -- the checks -----------------------------------------------------------------------------
def test_every_state_is_reached(benches):
    """Every leakage_power group of the four cells at every corner has its bench run."""
    assert sorted(benches) == sorted(POINTS)
    assert len(POINTS) == 3 * (4 + 8 + 4 + 24)


@pytest.mark.parametrize("point", POINTS, ids=_ids)
def test_liberty_leakage_is_the_stopped_cells_dissipation(point, benches):
    cell, corner, when = point
    supply, dis, pins = benches[point]
    lib = liberty_states(LIBS[corner], cell)[when]
    assert agrees(lib, dis * 1e12), \
        (f"{cell} {corner} {when} {pins}: Liberty {lib:.4g} pW, the stopped cell dissipates "
         f"{dis * 1e12:.4g} pW (supply's average {supply * 1e12:.4g} pW)")


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["doubled", "halved"])
@pytest.mark.damage(39, "Liberty of a cell that keeps its state on dynamic nodes with one "
                    "leakage state doubled or halved",
                    "its leakage against the stopped-clock bench within sqrt(2)")
def test_a_liberty_leakage_twice_or_half_off_is_caught(factor, benches, tmp_path):
    """Each state of each cell and corner scaled alone in a copy: that state fails, every
    other state of the cell passes."""
    for cell, corner, when in POINTS:
        bad = scaled_copy(LIBS[corner], cell, when, factor, tmp_path / f"{corner}.lib")
        libs = {**LIBS, corner: bad}
        got = {p for p in failing(libs, {k: x for k, x in benches.items()
                                         if k[:2] == (cell, corner)})}
        assert got == {(cell, corner, when)}, (cell, corner, when, got)


def patched_libs(patch, tmp_path):
    """{corner: Liberty}: the copies `patch` touched, applied to a copy of lib/, and the
    committed others."""
    copy = patched_copy(patch, ROOT, tmp_path, include="lib/*")
    return {k: copy / "lib" / p.name if (copy / "lib" / p.name).exists() else p
            for k, p in LIBS.items()}


@pytest.mark.damage(41, "Liberty with tspc_div23's tt leakage_power of a state its held data "
                    "cannot reach (CLK&!P&!MODIN&!CLKOUT&MODOUT) doubled, its "
                    "cell_leakage_power and the datasheet changed to agree "
                    "(tests/fixtures/leakage_state_doubled, applied to a copy of lib/)",
                    "every leakage state against the stopped-clock bench within sqrt(2)")
def test_a_doubled_state_with_its_mean_is_caught(benches, tmp_path):
    libs = patched_libs(DOUBLED, tmp_path)
    assert failing(libs, benches) == {("tspc_div23", "tt", "CLK&!P&!MODIN&!CLKOUT&MODOUT")}


@pytest.mark.damage(42, "Liberty with tspc_dff's tt leakage_power of state !D&CLK halved, its "
                    "cell_leakage_power and the datasheet changed to agree "
                    "(tests/cases/leakage_state_halved.patch, applied to a copy of lib/)",
                    "every leakage state against the stopped-clock bench within sqrt(2)")
def test_a_halved_state_with_its_mean_is_caught(benches, tmp_path):
    libs = patched_libs(HALVED, tmp_path)
    assert failing(libs, benches) == {("tspc_dff", "tt", "!D&CLK")}


# the gate, on the measured figure of the case's clock-high state at tt
GATE_POINT = ("tspc_div23", "tt", "CLK&!P&MODIN&CLKOUT&!MODOUT")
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
    _s, dis, _pins = benches[GATE_POINT]
    cell, corner, when = GATE_POINT
    # the Liberty's figure set to the bench's times `factor`, through a copy
    lib = liberty_states(LIBS[corner], cell)[when]
    bad = scaled_copy(LIBS[corner], cell, when, dis * 1e12 * factor / lib, tmp_path / "g.lib")
    assert agrees(liberty_states(bad, cell)[when], dis * 1e12) is expect


def test_div23_stimuli_follow_the_cells_function():
    """The synchronising word takes every (A, C) to (0, 0); the held data reach 18 states,
    the other 6 need the state's data set after the last edge."""
    for s in ((0, 0), (0, 1), (1, 0), (1, 1)):
        for vec in SYNC:
            s = div23_next(s, vec)
        assert s == (0, 0)
    whens = liberty_states(LIBS["tt"], "tspc_div23")
    held = [w for w in whens if div23_stimulus(w)[0][-1] == div23_stimulus(w)[1]]
    assert len(whens) == 24 and len(held) == 18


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
    """The case's bench at tt (P = 0, MODIN = 1 held) reaches its states (a: CLK low,
    CLKOUT 0, MODOUT 1; b: CLK high, CLKOUT 1, MODOUT 0), and the Liberty's figure of each is
    within the README's factor of 2 of the figure the README states."""
    seen = case_figures()
    for high, want in CASE_STATES.items():
        pins = {"CLK": high, **CASE_DATA, **want}
        when = "&".join(("" if pins[p] else "!") + p
                        for p in ("CLK", "P", "MODIN", "CLKOUT", "MODOUT"))
        vecs, final = div23_stimulus(when)
        assert vecs[len(SYNC):] == [CASE_DATA] * (len(vecs) - len(SYNC)) and final == CASE_DATA
        _s, _d, got = benches[("tspc_div23", "tt", when)]
        assert got == pins, got
        lib = liberty_states(LIBS["tt"], "tspc_div23")[when]
        assert agrees(lib, seen[high], CASE_FACTOR), (high, lib, seen[high])
