"""Divider benches (issue 5): do the TSPC divide-by-2 and the 2/3 cell divide, over a swept
input clock, at tt and ss; and does a chain of three 2/3 cells divide by every modulus
8..15 at a fixed frequency.

A run drives CLK with a square wave for a number of input periods and counts the output's
rising edges (crossing VDD/2) after a settling time: a cell divides when the intervals
between output edges are all N input periods (+-10 %). The highest working frequency is
found by bisection on a log scale between a working and a failing frequency; the lowest by
stepping down by decades (the dynamic nodes leak: below some frequency a node held for a
half period loses its level) and then bisecting, or reported as 'lowest tried' when the
cell still divides there. Netlists: Magic-extracted with parasitic C (shtick.extract.pex)
or, for a quick look, the hand-written CDL (source="cdl").
"""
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
    """ngspice could not finish a run (timestep too small, with every fallback)."""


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


def _clock(f_hz, vdd, node="clk"):
    per = 1.0 / f_hz
    edge = min(50e-12, per / 10)
    return f"VCLK {node} 0 PULSE(0 {vdd} {per / 4:.6g} {edge:.4g} {edge:.4g} {per / 2 - edge:.6g} {per:.6g})"


def simulate(corner, f_hz, periods, instances, includes, probes, work):
    """Run `periods` input periods at f_hz; returns {probe: [rising edge times]}."""
    per = 1.0 / f_hz
    step = per / 100
    stop = periods * per
    for method in ([], [".options method=gear"], [".options method=gear rshunt=1e15"]):
        # ngspice's default trapezoidal method can stall ("timestep too small") on a node
        # that floats between two off devices; such a run is repeated with Gear, then with
        # Gear and a 1e15 ohm shunt on every node (3 fA at 3.3 V: against ~1 pA of a TSPC
        # flop's whole leakage at tt and ~70 pA at ss, it may move the tt leakage limit by a
        # few per cent; the report counts such runs); a run that still stops early is an
        # error, never "does not divide"
        lines = _header(corner, includes) + [_clock(f_hz, corner.vdd)] + instances + method
        lines += [f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  ".control", "set wr_singlescale", "run",
                  "wrdata wave.txt " + " ".join(f"v({p})" for p in probes),
                  ".endc", ".end"]
        wave = _run("\n".join(lines) + "\n", work)
        text = wave.read_text().split("\n")
        last = next((float(l.split()[0]) for l in reversed(text) if l.split()), 0.0)
        if last >= stop * 0.999:
            if len(method) and "rshunt" in method[0]:
                SHUNTED.append(str(work))
            break
    else:
        raise Stalled(f"ngspice stopped at {last:.4g} s of {stop:.4g} s in {work}")
    # wr_singlescale: one time column, then one column per probe
    out = {p: [] for p in probes}
    vth = HALF * corner.vdd
    prev = None
    for line in text:
        f = line.split()
        if len(f) != len(probes) + 1:
            continue
        row = [float(x) for x in f]
        if prev is not None:
            for i, p in enumerate(probes):
                v0, v1 = prev[i + 1], row[i + 1]
                if v0 < vth <= v1:
                    out[p].append(prev[0] + (vth - v0) * (row[0] - prev[0]) / (v1 - v0))
        prev = row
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


def measured_ratio(edges, f_hz):
    per = 1.0 / f_hz
    late = [t for t in edges if t > SETTLE * per]
    gaps = [(b - a) / per for a, b in zip(late, late[1:])]
    return round(sum(gaps) / len(gaps), 3) if gaps else None


# -- the benches ---------------------------------------------------------------------
def div2_check(corner, f_hz, net, work, periods=24):
    path, pins = net
    conn = {"CLK": "clk", "Q": "q", "QN": "qn", "VDD": "VDD", "VSS": "VSS"}
    inst = [f"XDUT {' '.join(conn[p] for p in pins)} tspc_div2", "CQ q 0 5f", "CQN qn 0 5f"]
    e = simulate(corner, f_hz, periods, inst, [path], ["q", "qn"], work)
    return divides_by(e["q"], f_hz, 2, periods) and divides_by(e["qn"], f_hz, 2, periods)


def div23_check(corner, f_hz, net, work, p_bit, periods=27):
    """One 2/3 cell with MODIN tied high: divides by 2 + P."""
    path, pins = net
    conn = {"CLK": "clk", "CLKOUT": "co", "MODOUT": "mo", "P": "pp", "MODIN": "VDD",
            "VDD": "VDD", "VSS": "VSS"}
    inst = [f"XDUT {' '.join(conn[p] for p in pins)} tspc_div23", "CCO co 0 5f",
            "CMO mo 0 5f", f"VP pp 0 DC {corner.vdd * p_bit}"]
    e = simulate(corner, f_hz, periods, inst, [path], ["co", "mo"], work)
    n = 2 + p_bit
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
    """Step down by decades from a working `start`; (f, why): why is "leakage" when the
    cell fails below f, "lowest tried" when it still divides at `lowest`, "ngspice" when
    ngspice cannot finish a run below f (then f is only the lowest frequency simulated)."""
    f = start
    while f / 10 >= lowest:
        try:
            ok = check(f / 10)
        except Stalled:
            return f, "ngspice"
        if not ok:
            lo, hi = f / 10, f       # fails at lo, works at hi
            for _ in range(steps):
                mid = math.sqrt(lo * hi)
                try:
                    works = check(mid)
                except Stalled:
                    return hi, "ngspice"
                if works:
                    hi = mid
                else:
                    lo = mid
            return hi, "leakage"
        f /= 10
    return f, "lowest tried"


def scratch(prefix):
    return Path(tempfile.mkdtemp(prefix=prefix))
