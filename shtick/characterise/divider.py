"""Divider benches for the specification's Proof item "The dividers divide correctly over a
swept input clock": do the TSPC divide-by-2 and the 2/3 cell divide at tt and ss; and does
a chain of three 2/3 cells divide by every modulus 8..15 at a fixed frequency.

A run drives CLK with a square wave for a number of input periods and counts the output's
rising edges (crossing VDD/2) after a settling time: a cell divides when the intervals
between output edges are all N input periods (+-10 %). The highest working frequency is
found by bisection on a log scale between a working and a failing frequency; the lowest by
stepping down by decades (the dynamic nodes leak: below some frequency a node held for a
half period loses its level) and then bisecting, or reported as 'lowest tried' when the
cell still divides there. Netlists: Magic-extracted with parasitic C (shtick.extract.pex)
or, for a quick look, the hand-written CDL (source="cdl").
"""
import bisect
import math
import re
import subprocess
import tempfile
from pathlib import Path

from shtick.characterise import corners as C
from shtick.extract import cdl_to_spice

HALF = 0.5
TOL = 0.1               # allowed deviation of an output interval, in input periods
SETTLE = 6              # input periods ignored at the start (start-up state)
RAIL_FRAC = 0.1         # a node "at a rail": within this fraction of VDD of VSS or VDD
LOST_FRAC = 0.25        # ... and "lost its level" when it then moved by more than this
                        # fraction of VDD (0.82 V at tt: more than an hv device's threshold,
                        # 0.61 / -0.66 V at tt, so the device it held off conducts)
SHUNTED = []            # runs that needed the shunt fallback (see simulate)


def netlist_for(cell, source, build_dir, run_dir):
    """(path, [pins]) of a cell's netlist for ngspice. source: "pex" (extract from the
    build), "spice:PATH" (a netlist already written) or a CDL file (converted)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if source.startswith("spice:"):
        path = Path(source[len("spice:"):])           # a netlist already written
    elif source == "pex":
        from shtick.extract.pex import pex_netlist
        path, _ = pex_netlist(build_dir, cell, run_dir / f"{cell}.pex.spice",
                              run_dir=run_dir / "magic" / cell)
    else:
        path = cdl_to_spice(source, run_dir / f"{cell}.spice")
    path = Path(path).resolve()        # ngspice runs in its own folder
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{path}: no .subckt {cell}")
    return path, m.group(1).split()


class Stalled(RuntimeError):
    """ngspice could not finish a run (timestep too small, with every fallback). rows: the
    time points it did simulate (the longest of the attempts)."""

    def __init__(self, msg, rows=()):
        super().__init__(msg)
        self.rows = rows


def _run(deck, work):
    work, env = C.ngspice_dir(work)
    (work / "bench.sp").write_text(deck)
    (work / "wave.txt").unlink(missing_ok=True)       # never read a previous run's wave
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=work, env=env, capture_output=True,
                       text=True)
    out = work / "wave.txt"
    if not out.exists():
        raise RuntimeError(f"ngspice failed in {work}: {p.stdout[-1500:]}{p.stderr[-800:]}")
    return out


def _header(corner, includes):
    return [f"* shtick divider bench at {corner.library}",
            f".lib {C.MODEL_LIB} {corner.section}", f".temp {corner.temp}"] + \
        [f".include {p}" for p in includes] + \
        [f"VVDD VDD 0 DC {corner.vdd}", "VVSS VSS 0 DC 0"]


EDGE = 50e-12            # CLK rise and fall time (s), period/10 when that is shorter
# Time resolution after every CLK edge. The benches used to drive CLK with a PULSE and cap
# ngspice's step at period/100 only; at low frequencies (75 ns at 133 kHz) ngspice then
# stepped over the flip-flops' own events right after some edges (in the extracted 2/3 cell
# at 100 kHz, tt: from an edge's start straight to 156 ps after it, through the race in the
# MODOUT flip-flop, whose internal node settles ~50 ps after CLK while its input changes
# ~260 ps after it) and called a working cell failing. The clock is a PWL with
# breakpoints at EDGE_STEP_FIRST, x EDGE_STEP_GROWTH, ... after the end of each edge, up to
# the next edge: ngspice cuts its step at a breakpoint to a tenth of the interval to the next
# one, so near an edge the step follows the circuit's time scale (picoseconds), and far from
# it grows geometrically up to the period/STEPS_PER_PERIOD cap (a few dozen breakpoints per
# edge at any frequency, so the run time grows only as the log of 1/f).
EDGE_STEP_FIRST = EDGE / 10
EDGE_STEP_GROWTH = 2.0
STEPS_PER_PERIOD = 100   # largest step: period / STEPS_PER_PERIOD (the leakage between edges)


def clock_points(f_hz, vdd, periods, first=EDGE_STEP_FIRST, growth=EDGE_STEP_GROWTH):
    """[(t, v)] of a square CLK: rises at period/4 of each period, edges of min(EDGE,
    period/10), high for half a period; after each edge, flat points at first, first*growth,
    ... (breakpoints for ngspice) until the next edge."""
    per = 1.0 / f_hz
    edge = min(EDGE, per / 10)
    pts = [(0.0, 0.0)]
    for k in range(periods + 1):
        for t0, v0, v1 in ((k * per + per / 4, 0.0, vdd), (k * per + 3 * per / 4, vdd, 0.0)):
            pts += [(t0, v0), (t0 + edge, v1)]
            d = first
            while d < per / 2 - edge:
                pts.append((t0 + edge + d, v1))
                d *= growth
    stop = periods * per
    keep = [p for p in pts if p[0] <= stop]
    return keep + [(stop, keep[-1][1])] if keep[-1][0] < stop else keep


def _clock(f_hz, vdd, periods, node="clk", first=EDGE_STEP_FIRST):
    """The CLK source: a PWL with breakpoints after every edge; first=None gives the old
    bench's PULSE source (same edges, no breakpoints after them: ngspice was seen stepping
    from an edge's start straight to ~160 ps after it at 100 kHz), kept for the test that
    shows the difference."""
    if first is None:
        per = 1.0 / f_hz
        edge = min(EDGE, per / 10)
        return (f"VCLK {node} 0 PULSE(0 {vdd} {per / 4:.6g} {edge:.4g} {edge:.4g} "
                f"{per / 2 - edge:.6g} {per:.6g})")
    pts = clock_points(f_hz, vdd, periods, first=first)
    body = "\n".join(f"+ {t:.15g} {v:.6g}" for t, v in pts)
    return f"VCLK {node} 0 PWL(\n{body}\n+ )"


def simulate_rows(corner, f_hz, periods, instances, includes, probes, work,
                  edge_step=EDGE_STEP_FIRST):
    """Run `periods` input periods at f_hz; returns [[t, v(probe)...]] at ngspice's time
    points. edge_step=None drops the breakpoints after the CLK edges (the coarse bench that
    mis-judged the 2/3 cell at low frequencies; kept for the test that shows it)."""
    per = 1.0 / f_hz
    step = per / STEPS_PER_PERIOD
    stop = periods * per
    best = []
    for method in ([], [".options method=gear"], [".options method=gear rshunt=1e15"]):
        # ngspice's default trapezoidal method can stall ("timestep too small") on a node
        # that floats between two off devices; such a run is repeated with Gear, then with
        # Gear and a 1e15 ohm shunt on every node (3 fA at 3.3 V: against ~1 pA of a TSPC
        # flop's whole leakage at tt and ~70 pA at ss, it may move the tt leakage limit by a
        # few per cent; the report counts such runs); a run that still stops early is an
        # error, never "does not divide"
        lines = _header(corner, includes) + [_clock(f_hz, corner.vdd, periods, first=edge_step)]
        lines += instances + method
        lines += [f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  ".control", "set wr_singlescale", "run",
                  "wrdata wave.txt " + " ".join(f"v({p})" for p in probes),
                  ".endc", ".end"]
        wave = _run("\n".join(lines) + "\n", work)
        text = wave.read_text().split("\n")
        last = next((float(l.split()[0]) for l in reversed(text) if l.split()), 0.0)
        rows = [[float(x) for x in f] for f in (line.split() for line in text)
                if len(f) == len(probes) + 1]
        if rows and (not best or rows[-1][0] > best[-1][0]):
            best = rows
        if last >= stop * 0.999:
            if len(method) and "rshunt" in method[0]:
                SHUNTED.append(str(work))
            break
    else:
        raise Stalled(f"ngspice stopped at {last:.4g} s of {stop:.4g} s in {work}", best)
    # wr_singlescale: one time column, then one column per probe
    return rows


def simulate(corner, f_hz, periods, instances, includes, probes, work,
             edge_step=EDGE_STEP_FIRST):
    """Run `periods` input periods at f_hz; returns {probe: [rising edge times]}."""
    rows = simulate_rows(corner, f_hz, periods, instances, includes, probes, work, edge_step)
    return rising_edges(rows, probes, corner)


def rising_edges(rows, probes, corner):
    out = {p: [] for p in probes}
    vth = HALF * corner.vdd
    for prev, row in zip(rows, rows[1:]):
        for i, p in enumerate(probes):
            v0, v1 = prev[i + 1], row[i + 1]
            if v0 < vth <= v1:
                out[p].append(prev[0] + (vth - v0) * (row[0] - prev[0]) / (v1 - v0))
    return out


def divides_by(edges, f_hz, n, periods):
    """True when the output edges after SETTLE periods come every n input periods and there
    are as many as the run holds."""
    per = 1.0 / f_hz
    late = [t for t in edges if t > SETTLE * per]
    want = (periods - SETTLE) // n - 1
    if len(late) < max(2, want):
        return False
    gaps = [(b - a) / per for a, b in zip(late, late[1:])]
    return all(abs(g - n) <= TOL * n for g in gaps)


def wrong_before_stall(stalled, probes, corner, f_hz, n):
    """True when the part of a stalled run that ngspice did simulate already shows an
    output interval off N input periods by more than TOL (the same test as divides_by): the
    cell does not divide, whatever the rest of the run would have shown."""
    e = rising_edges(stalled.rows, probes, corner)
    per = 1.0 / f_hz
    for p in probes:
        late = [t for t in e[p] if t > SETTLE * per]
        if any(abs((b - a) / per - n) > TOL * n for a, b in zip(late, late[1:])):
            return True
    return False


def measured_ratio(edges, f_hz):
    per = 1.0 / f_hz
    late = [t for t in edges if t > SETTLE * per]
    gaps = [(b - a) / per for a, b in zip(late, late[1:])]
    return round(sum(gaps) / len(gaps), 3) if gaps else None


# -- the benches ---------------------------------------------------------------------
def div2_bench(corner, pins):
    conn = {"CLK": "clk", "Q": "q", "QN": "qn", "VDD": "VDD", "VSS": "VSS"}
    return [f"XDUT {' '.join(conn[p] for p in pins)} tspc_div2", "CQ q 0 5f", "CQN qn 0 5f"]


def div23_bench(corner, pins, p_bit):
    """One 2/3 cell with MODIN tied high."""
    conn = {"CLK": "clk", "CLKOUT": "co", "MODOUT": "mo", "P": "pp", "MODIN": "VDD",
            "VDD": "VDD", "VSS": "VSS"}
    return [f"XDUT {' '.join(conn[p] for p in pins)} tspc_div23", "CCO co 0 5f",
            "CMO mo 0 5f", f"VP pp 0 DC {corner.vdd * p_bit}"]


DIV2_PERIODS, DIV23_PERIODS = 24, 27


def div2_check(corner, f_hz, net, work, periods=DIV2_PERIODS):
    path, pins = net
    inst = div2_bench(corner, pins)
    try:
        e = simulate(corner, f_hz, periods, inst, [path], ["q", "qn"], work)
    except Stalled as s:
        if wrong_before_stall(s, ["q", "qn"], corner, f_hz, 2):
            return False
        raise
    return divides_by(e["q"], f_hz, 2, periods) and divides_by(e["qn"], f_hz, 2, periods)


def div23_check(corner, f_hz, net, work, p_bit, periods=DIV23_PERIODS,
                edge_step=EDGE_STEP_FIRST):
    """One 2/3 cell with MODIN tied high: divides by 2 + P."""
    path, pins = net
    inst = div23_bench(corner, pins, p_bit)
    n = 2 + p_bit
    try:
        e = simulate(corner, f_hz, periods, inst, [path], ["co", "mo"], work, edge_step)
    except Stalled as s:
        if wrong_before_stall(s, ["co", "mo"], corner, f_hz, n):
            return False
        raise
    return divides_by(e["co"], f_hz, n, periods) and divides_by(e["mo"], f_hz, n, periods)


def chain_ratio(corner, f_hz, net, work, modulus, cells=3):
    """A chain of 2/3 cells programmed for `modulus` (2^cells .. 2^(cells+1)-1); returns the
    measured division ratio at the first cell's MODOUT (the chain's output)."""
    path, pins = net
    bits = modulus - 2 ** cells
    inst = []
    for i in range(cells):
        conn = {"CLK": f"c{i}", "CLKOUT": f"c{i + 1}", "MODOUT": f"m{i}", "P": f"p{i}",
                "MODIN": f"m{i + 1}" if i + 1 < cells else "VDD", "VDD": "VDD", "VSS": "VSS"}
        inst.append(f"X{i} {' '.join(conn[p] for p in pins)} tspc_div23")
        inst.append(f"VP{i} p{i} 0 DC {corner.vdd * ((bits >> i) & 1)}")
    inst += ["VLINK clk c0 DC 0", "CM0 m0 0 5f", f"CC c{cells} 0 5f"]
    periods = SETTLE + 2 * modulus + 2     # two whole chain cycles after settling
    e = simulate(corner, f_hz, periods, inst, [path], ["m0"], work)
    ok = divides_by(e["m0"], f_hz, modulus, periods)
    return ok, measured_ratio(e["m0"], f_hz)


def f_max(check, lo, hi, steps=5):
    """Bisection on log f between a working lo and a failing hi (Hz)."""
    if not check(lo):
        return None
    if check(hi):
        return hi
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if check(mid):
            lo = mid
        else:
            hi = mid
    return lo


def f_min(check, start, lowest, steps=3):
    """Step down by decades from a working `start`; (f, why, f_fail): f_fail is the highest
    frequency found failing below f (None unless why is "leakage"); why is "leakage" when the
    cell fails below f, "lowest tried" when it still divides at `lowest`, "ngspice" when
    ngspice cannot finish a run below f (then f is only the lowest frequency simulated)."""
    f = start
    while f / 10 >= lowest:
        try:
            ok = check(f / 10)
        except Stalled:
            return f, "ngspice", None
        if not ok:
            lo, hi = f / 10, f       # fails at lo, works at hi
            for _ in range(steps):
                mid = math.sqrt(lo * hi)
                try:
                    works = check(mid)
                except Stalled:
                    return hi, "ngspice", None
                if works:
                    hi = mid
                else:
                    lo = mid
            return hi, "leakage", lo
        f /= 10
    return f, "lowest tried", None


def scratch(prefix):
    return Path(tempfile.mkdtemp(prefix=prefix))


# -- is a failure at low frequency leakage? -------------------------------------------------
def _spice_devices(path, cell):
    """[(model, d, g, s, w_um)] of `cell`'s X cards in a SPICE netlist (our pex or
    cdl_to_spice output: 'Xn d g s b model w=.. l=..')."""
    from shtick.netlist.cdl import _to_um
    out, inside, cards = [], False, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    for c in cards:
        f = c.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = f[1] == cell
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][0] in "Xx":
            params = dict(p.split("=", 1) for p in f[6:] if "=" in p)
            w = _to_um(params["w"], "w", RuntimeError) * int(float(params.get("m", 1)))
            out.append((f[5], f[1], f[2], f[3], w))
    return out


def _device_graph(devices, pins):
    """Devices and nets as a bipartite graph; parallel devices (same model, gate and
    channel nets) merged into one with their widths summed."""
    import networkx as nx
    merged = {}
    for model, d, g, s, w in devices:
        key = (model, g, frozenset((d, s)))
        merged[key] = merged.get(key, 0.0) + w
    G = nx.Graph()
    for i, ((model, g, ch), w) in enumerate(merged.items()):
        dev = ("dev", i)
        G.add_node(dev, label=(model, round(w, 2)))
        for n in {g} | ch:
            G.add_node(("net", n), label=n if n in pins else "internal")
        G.add_edge(dev, ("net", g), role="g" if g not in ch else "gsd")
        for n in ch:
            if n != g:
                G.add_edge(dev, ("net", n), role="sd")
    return G


def map_dynamic_nets(cdl_cell, spice_path):
    """{CDL *.DYNAMIC net: its name in the netlist at spice_path} (an extracted netlist
    names internal nets after Magic's coordinates), found by matching the two device graphs
    (pins fixed, device model and width on each device)."""
    from networkx.algorithms.isomorphism import GraphMatcher
    ref = [(d.model, d.drain, d.gate, d.source, d.w * d.m) for d in cdl_cell.devices]
    pins = set(cdl_cell.pins)
    a = _device_graph(ref, pins)
    b = _device_graph(_spice_devices(spice_path, cdl_cell.name), pins)
    gm = GraphMatcher(a, b, node_match=lambda x, y: x["label"] == y["label"],
                      edge_match=lambda x, y: x["role"] == y["role"])
    if not gm.is_isomorphic():
        raise RuntimeError(f"{spice_path}: {cdl_cell.name} does not match its CDL")
    return {n: gm.mapping[("net", n)][1] for n in cdl_cell.dynamic}


def lost_levels(corner, f_hz, net, work, bench, nodes, periods, settle_frac=0.05):
    """Run a divider bench (instances from bench(corner, pins)) at f_hz probing the internal `nodes` ({name: net in the
    netlist}); returns [(name, t, v_start, v_end)] for every half period with CLK steady in
    which a node that sat at a rail (within RAIL_FRAC of VDD of it) settle_frac of the half
    period after the CLK edge had moved by more than LOST_FRAC of VDD by the end of that
    half period: a node held by nothing but its capacitance that lost its level."""
    path, pins = net
    inst = bench(corner, pins)
    probes = [f"xdut.{n}" for n in nodes.values()]
    try:
        rows = simulate_rows(corner, f_hz, periods, inst, [path], probes, work)
    except Stalled as s:      # the half periods ngspice did simulate still count
        rows = s.rows
    if not rows:
        return []
    times = [r[0] for r in rows]
    per, vdd = 1.0 / f_hz, corner.vdd
    edge = min(EDGE, per / 10)
    out = []
    for k in range(SETTLE, periods):
        for t0 in (k * per + per / 4, k * per + 3 * per / 4):
            a, b = t0 + edge + settle_frac * per / 2, t0 + per / 2 * 0.999
            if b > min(periods * per, rows[-1][0]):
                continue
            ra = rows[min(bisect.bisect_left(times, a), len(rows) - 1)]
            rb = rows[min(bisect.bisect_left(times, b), len(rows) - 1)]
            for i, name in enumerate(nodes):
                va, vb = ra[i + 1], rb[i + 1]
                held = min(va, vdd - va) < RAIL_FRAC * vdd      # at a rail when the phase began
                if held and abs(vb - va) > LOST_FRAC * vdd:
                    out.append((name, round(a, 12), round(va, 3), round(vb, 3)))
    return out
