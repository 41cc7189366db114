"""Characterisation of a toggle flip-flop (a divide-by-2: shtick.views.tspc.Flop whose next
state is !IQ and whose only input is its clock), per corner, on the Magic-extracted netlist.

Its state at the start of a run is not known (no data input sets it; the DC solution of a
node that holds charge is wherever its leakages balance), so every measured edge is read
both ways: the output's level just before the edge says whether it rose or fell there.

  toggle check  per clock slew of the library grid (INDEX_SLEW_NS), at the grid's smallest
                and largest load on every output: two warm-up cycles at the fixed clock
                slew, then TOGGLE_CYCLES cycles at the slew under test; the cell toggles at
                that slew when, at every sample (just before each clock ramp starts and at
                the end), every output is within SETTLED of a rail, the state output has
                flipped across every active edge and held across every idle edge, and each
                other output agrees with its function (IQ / IQN). The cell's clock-slew
                limit is the largest grid slew up to which (every smaller slew too) it
                toggles at every corner characterised together (the Liberty writer takes
                the least over the corners); arcs are simulated only at slews that toggle;
  clock arcs    CLK -> each output at the active edge over clock slew x load (the slews up
                to this corner's limit x the 7 loads), the swept load on that output, the
                grid's smallest load on the others: two active edges after the warm-up,
                one rising and one falling output edge; delay 50 % -> 50 %, transition
                20-80 %. The internal energy of the active edge (supply energy minus C V^2
                on a rising output) goes on the state output's arc only (one edge switches
                every output: counted once);
  clock pin     the energy of the idle clock edge (Liberty fall_power of a rising-edge
                cell) per slew, at the reference load, the mean of the two stored values;
                the pin's capacitance from the charge of its edges at the reference point;
  pulse widths  min_pulse_width_high / _low: bisection of the clock's high (low) time at
                the fixed clock slew and the reference load, two pulses per trial so that
                both output edges are tried: a trial passes when the state output has
                flipped after each pulse and settled (within SETTLED of its rail) before
                the next. A bisection whose every trial passed reports its smallest trial
                (the ramps of a narrower pulse would overlap), as the other flip-flops;
  leakage       per (clock level, stored value): the cell's dissipation with the clock
                stopped at that level after RUN_EDGES and after one more active edge,
                whichever value each run stored (read from the outputs;
                shtick.characterise.stopped).
"""
import time

from shtick.characterise import specs
from shtick.characterise import corners as C
from shtick.characterise.characterise import edge_values, sig
from shtick.characterise.checks import (RESIM_TOL, claimed_slew_check,  # noqa: F401
                                        claimed_slew_limit, clock_resim_check, clock_resim_rows,
                                        clock_resim_values, read_liberty)
from shtick.characterise.dynamic import (FIXED_CLOCK_SLEW_NS, R_SETTLE, REF_LOAD_I,
                                         REF_SLEW_I, T0, _tmax, parse_results, ramp_s)
from shtick.characterise.flop import SETTLED, FlopBench
from shtick.characterise.stopped import RUN_EDGES
from shtick.views.tspc import Flop

TOGGLE_CYCLES = 4        # cycles at the slew under test
WARMUP_CYCLES = 2        # cycles at the fixed clock slew before them
SETTLE_S = 2e-9          # after each clock ramp, plus R_SETTLE x the largest load
PULSE_IDLE_S = 3e-9      # the other clock level around a measured pulse
HEADS = {"G": 3, "K": 4, "W": 2, "L": 3}


def _other(e):
    return "fall" if e == "rise" else "rise"


class ToggleBench(FlopBench):
    """FlopBench with a load capacitor on every output."""

    def header(self, netlist_name):
        out = super().header(netlist_name)
        for o in self.ff.outputs:
            if o != self.ff.output:
                out.append(f"CL_{o} {o} 0 1e-15")
        return out

    def loads(self, out, cl):
        """Load `cl` (F) on `out`, the grid's smallest on every other output."""
        small = C.INDEX_LOAD_PF[0] * 1e-12
        for o in self.ff.outputs:
            self.lines.append(f"alter CL_{o} = {cl if o == out else small:.6g}")

    def clock_times(self, ramp, cycles, half, cl):
        """Warm-up cycles at the fixed slew, then `cycles` at `ramp`: [(t50, ramp, level)],
        the (start, end) of every measured active and idle phase, and the stop time (each
        phase long enough for the outputs to settle into the load `cl`)."""
        act = self._act()
        rf = ramp_s(FIXED_CLOCK_SLEW_NS)
        hw = rf + SETTLE_S + R_SETTLE * cl
        edges, t = [], T0 + rf / 2
        for _ in range(WARMUP_CYCLES):
            edges += [(t, rf, act), (t + hw, rf, 1 - act)]
            t += 2 * hw
        t += ramp / 2
        phases = []
        for _ in range(cycles):
            edges += [(t, ramp, act), (t + half, ramp, 1 - act)]
            phases.append((t - ramp / 2, t + half - ramp / 2, t + 2 * half - ramp / 2))
            t += 2 * half
        return edges, phases, t - ramp / 2

    # -- does it toggle at this slew -------------------------------------------------------
    def add_toggle_check(self, i, j, slew_ns=None):
        """Samples of every output at the start of each measured phase and at the end."""
        ff, clk = self.ff, self.ff.clock
        slew = slew_ns if slew_ns is not None else C.INDEX_SLEW_NS[i]
        ramp, cl = ramp_s(slew), C.INDEX_LOAD_PF[j] * 1e-12
        half = ramp + SETTLE_S + R_SETTLE * cl
        edges, phases, stop = self.clock_times(ramp, TOGGLE_CYCLES, half, cl)
        self.apply({clk: 1 - self._act()}, {clk: edges})
        for o in ff.outputs:
            self.lines.append(f"alter CL_{o} = {cl:.6g}")
        k = len(self.lines)
        tm = _tmax(ramp, load=cl)
        self.lines.append(f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}")
        times = [t for a, b, _ in phases for t in (a, b)] + [stop]
        names = []
        for n, t in enumerate(times):
            for m, o in enumerate(ff.outputs):
                nm = f"g{n}_{m}_{k}"
                self.lines.append(f"meas tran {nm} find v({o}) at={t - 1e-12:.6g}")
                names.append(nm)
        self._echo(f"G {i} {j}", names)

    def toggles(self, vals):
        """Did the run of add_toggle_check toggle cleanly (see the module docstring)?"""
        ff, v = self.ff, self.vdd
        no = len(ff.outputs)
        rows = [vals[n * no:(n + 1) * no] for n in range(len(vals) // no)]
        bits = []
        for row in rows:
            b = {}
            for o, x in zip(ff.outputs, row):
                if min(abs(x), abs(x - v)) > SETTLED * v:
                    return False
                b[o] = int(x > v / 2)
            q = b[ff.output]
            if any(b[o] != (q if ff.function(o) == "IQ" else 1 - q) for o in ff.outputs):
                return False
            bits.append(q)
        # rows: before active 1, before idle 1, before active 2, ..., end
        for n in range(0, len(bits) - 1):
            flip = n % 2 == 0       # across an active phase's edge the state must flip
            if flip != (bits[n + 1] != bits[n]):
                return False
        return True

    # -- CLK -> outputs ----------------------------------------------------------------------
    def add_toggle_arc(self, out, i, j, at=None):
        """Two measured cycles at slew i, load j on `out` (or `at` = (slew ns, load pF) off
        the grid): per active edge the output's level before it, delay, transition
        (sign-free), supply energy, clock charge, level after; per idle edge the supply
        energy and clock charge."""
        clk = self.ff.clock
        slew, load = at or (C.INDEX_SLEW_NS[i], C.INDEX_LOAD_PF[j])
        ramp, cl = ramp_s(slew), load * 1e-12
        half = ramp + SETTLE_S + R_SETTLE * cl
        edges, phases, stop = self.clock_times(ramp, 2, half, cl)
        self.apply({clk: 1 - self._act()}, {clk: edges})
        self.loads(out, cl)
        k = len(self.lines)
        tm = _tmax(ramp, load=cl)
        v = self.vdd
        lo, hi = v * C.SLEW_LO_PCT / 100, v * C.SLEW_HI_PCT / 100
        ing = "rise" if self._act() else "fall"
        m = [f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}"]
        names = []
        for n, (a, b, c) in enumerate(phases, 1):
            m += [f"meas tran vb{n}_{k} find v({out}) at={a:.6g}",
                  f"meas tran d{n}_{k} trig v({clk}) val={v / 2:.6g} td={a:.6g} {ing}=1 "
                  f"targ v({out}) val={v / 2:.6g} td={a:.6g} cross=1",
                  f"meas tran s{n}_{k} trig v({out}) val={lo:.6g} td={a:.6g} cross=1 "
                  f"targ v({out}) val={hi:.6g} td={a:.6g} cross=1",
                  f"meas tran e{n}_{k} integ i(VVDD) from={a:.6g} to={b:.6g}",
                  f"meas tran q{n}_{k} integ i(V_{clk}) from={a:.6g} to={b:.6g}",
                  f"meas tran va{n}_{k} find v({out}) at={b - 1e-12:.6g}",
                  f"meas tran ei{n}_{k} integ i(VVDD) from={b:.6g} to={c - 1e-12:.6g}",
                  f"meas tran qi{n}_{k} integ i(V_{clk}) from={b:.6g} to={c - 1e-12:.6g}"]
            names += [f"{x}{n}_{k}" for x in ("vb", "d", "s", "e", "q", "va", "ei", "qi")]
        self.lines += m
        self._echo(f"K {out} {i} {j}", names)

    # -- pulse widths ------------------------------------------------------------------------
    def add_toggle_pulse(self, level):
        """Bisection of the clock's `level` ('high'/'low') time x at the fixed slew: the
        clock at the other level, then pulse, other level, pulse, other level; passes when
        the state output flipped after each pulse and settled before the next."""
        ff, clk = self.ff, self.ff.clock
        act = self._act()
        r = ramp_s(FIXED_CLOCK_SLEW_NS)
        cl = C.INDEX_LOAD_PF[REF_LOAD_I] * 1e-12
        v = self.vdd
        pulse_lvl = 1 if level == "high" else 0
        base = 1 - pulse_lvl
        lo0, hi0 = r, r + PULSE_IDLE_S
        # warm-up at the fixed slew (long phases), ending at the base level
        hw = r + SETTLE_S + R_SETTLE * cl
        fixed, t = [], T0 + r / 2
        lvl = 1 - act
        for _ in range(2 * WARMUP_CYCLES):
            lvl = 1 - lvl
            fixed.append((t, r, lvl))
            t += hw
        if lvl != base:
            lvl = base
            fixed.append((t, r, lvl))
            t += hw
        self.loads(ff.output, cl)
        k = len(self.lines)
        # sample times: before the first pulse, between the pulses, at the end (x-dependent)
        p1 = t + r / 2
        p2 = f"{p1 + PULSE_IDLE_S + r:.6g} + X"
        stop = p1 + 2 * (hi0 + PULSE_IDLE_S + r) + r
        rest = [(f"{p1:.6g}", r, pulse_lvl), (f"{p1:.6g} + X", r, base),
                (p2, r, pulse_lvl), (f"{p2} + X", r, base)]
        pts = self._pwl(1 - act, fixed)
        corners, xpts = self._x_ramps(k, base, rest)
        source = (f"alter @V_{clk}[pwl] = [ " + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts)
                  + f" {xpts} ]")
        q = ff.output
        t0 = p1 - r
        ok = " * ".join(
            [f"(abs(m{n}_{k} - {v / 2:.6g}) gt {(0.5 - SETTLED) * v:.6g})" for n in range(3)]
            + [f"(abs(m1_{k} - m0_{k}) gt {v / 2:.6g})", f"(abs(m2_{k} - m1_{k}) gt {v / 2:.6g})"])
        tm = _tmax(r, load=cl)
        self._bisect_loop(k, lo0, hi0, corners, source, lambda x: [
            f"let tm1_{k} = {p2.replace('X', x)} - {r:.6g}",
            f"tran {tm / 4:.4g} {stop:.6g} 0 {tm:.4g}",
            f"meas tran m0_{k} find v({q}) at={t0:.6g}",
            f"meas tran m1_{k} find v({q}) at=$&tm1_{k}",
            f"meas tran m2_{k} find v({q}) at={stop - 1e-12:.6g}"], ok, f"W {level}")

    # -- leakage -----------------------------------------------------------------------------
    def add_toggle_leakage(self):
        """Per clock level, the clock stopped there after RUN_EDGES and after one more
        active edge (shtick.characterise.stopped): one run of each stored value, whichever
        the cell started in; tag 'L <clock level> <edges>'."""
        for lvl in (0, 1):
            for edges in (RUN_EDGES, RUN_EDGES + 1):
                self.add_stopped(f"L {lvl} {edges}", [{}] * edges, {}, lvl)

    def parse(self, text):
        return parse_results(text, self.cell.name, HEADS)


def toggle_slews(cell, corner, build_dir, slews_ns=None):
    """{slew ns: toggles at the smallest and the largest grid load} (simulated)."""
    b = ToggleBench(cell, corner, build_dir)
    slews = list(slews_ns if slews_ns is not None else C.INDEX_SLEW_NS)
    for n, s in enumerate(slews):
        for j in (0, len(C.INDEX_LOAD_PF) - 1):
            b.add_toggle_check(n, j, slew_ns=s)
    ok = {s: True for s in slews}
    for tag, vals in b.run():
        ok[slews[int(tag[1])]] &= b.toggles(vals)
    return ok


def slew_limit_index(ok_by_slew):
    """Index into INDEX_SLEW_NS of the largest slew up to which every grid slew toggles
    (-1: not even the smallest)."""
    n = -1
    for i, s in enumerate(C.INDEX_SLEW_NS):
        if not ok_by_slew.get(s, False):
            break
        n = i
    return n


def characterise_toggle(cell, corner, build_dir):
    t0 = time.monotonic()
    b0 = ToggleBench(cell, corner, build_dir)
    ff = b0.ff
    vdd = corner.vdd
    ok = toggle_slews(cell, corner, build_dir)
    lim = slew_limit_index(ok)
    if lim < REF_SLEW_I:
        raise RuntimeError(f"{cell.name} {corner.name}: toggles only up to slew index {lim}")
    ns, nl = lim + 1, len(C.INDEX_LOAD_PF)
    res = {"cell": cell.name, "corner": corner.name, "library": corner.library,
           "vdd": vdd, "temp": corner.temp, "kind": "flop", "toggle": True,
           "index_slew_ns": list(C.INDEX_SLEW_NS[:ns]), "index_load_pf": list(C.INDEX_LOAD_PF),
           "toggles_at": {f"{s:g}": v for s, v in ok.items()}, "slew_limit_i": lim,
           "clock": ff.clock, "edge": ff.edge, "output": ff.output,
           "functions": {o: ff.function(o) for o in ff.outputs},
           "next_state": ff.next_state(), "arcs": [], "pins": {}, "leakage": {},
           "constraints": []}
    b = ToggleBench(cell, corner, build_dir)
    for o in ff.outputs:
        for i in range(ns):
            for j in range(nl):
                b.add_toggle_arc(o, i, j)
    for level in ("high", "low"):
        b.add_toggle_pulse(level)
    rows = b.run()
    bl = ToggleBench(cell, corner, build_dir, stopped=True)
    bl.add_toggle_leakage()
    rows += bl.run()
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
            "rise_power", "fall_power")
    tabs = {o: {k: [[None] * nl for _ in range(ns)] for k in keys} for o in ff.outputs}
    idle = [None] * ns
    widths = {}
    for tag, vals in rows:
        if tag[0] == "K":
            o, i, j = tag[1], int(tag[2]), int(tag[3])
            per = {}
            for n in range(2):
                vb, d, s, e, q, va, ei, qi = vals[8 * n:8 * n + 8]
                oedge = "rise" if vb < vdd / 2 else "fall"
                per[oedge] = (d, abs(s), e, q, va, ei, qi)
            if set(per) != {"rise", "fall"}:
                raise RuntimeError(f"{cell.name} {corner.name} CLK->{o} ({i},{j}): the "
                                   "output did not toggle")
            flat = [x for e in ("rise", "fall") for x in per[e][:5]]
            try:
                ev = edge_values(vdd, "rise", C.INDEX_LOAD_PF[j], flat)
            except RuntimeError as err:
                raise RuntimeError(f"{cell.name} {corner.name} CLK->{o} ({i},{j}): "
                                   f"{err}") from None
            for key in keys:
                tabs[o][key][i][j] = sig(ev[key])
            if o == ff.output and j == REF_LOAD_I:
                idle[i] = sig(-(per["rise"][5] + per["fall"][5]) / 2 * vdd * 1e12)
                if i == REF_SLEW_I:
                    qa = abs(per["rise"][3] + per["fall"][3]) / 2
                    qd = abs(per["rise"][6] + per["fall"][6]) / 2
                    ra, fa = (qa, qd) if ff.edge == "rise" else (qd, qa)
                    rc, fc = ra / vdd * 1e12, fa / vdd * 1e12
                    res["pins"][ff.clock] = {"capacitance": sig((rc + fc) / 2),
                                             "fall_capacitance": sig(fc),
                                             "rise_capacitance": sig(rc)}
        elif tag[0] == "W":
            lo, hi, okg, okf = vals
            if okg < 1:
                raise RuntimeError(f"{cell.name} {corner.name} pulse width {tag[1]}: "
                                   "no trial passed")
            widths[tag[1]] = sig(hi * 1e9)
        elif tag[0] == "L":
            lvl = tag[1]
            w, _s, got = bl.stopped_levels(vals, f"leakage state, clock {lvl} after "
                                           f"{tag[2]} edges")
            q = got[ff.output]
            if got != bl.state_outputs(q):
                raise RuntimeError(f"{cell.name} {corner.name}: outputs {got} disagree with "
                                   "their functions while the clock is stopped")
            if f"{lvl}{q}" in res["leakage"]:
                raise RuntimeError(f"{cell.name} {corner.name}: one more active edge left "
                                   f"{ff.output} at {q}: it did not toggle")
            res["leakage"][f"{lvl}{q}"] = sig(specs.leakage_pw(w, f"{cell.name} {tag}"))
    res["leakage"] = dict(sorted(res["leakage"].items()))
    if len(res["leakage"]) != 4:
        raise RuntimeError(f"{cell.name} {corner.name}: leakage states "
                           f"{sorted(res['leakage'])}, not both stored values at both clock "
                           "levels")
    for o in ff.outputs:
        arc = {"input": ff.clock, "output": o, "kind": "clock", "edge": ff.edge,
               **{k: tabs[o][k] for k in keys[:4]}}
        if o == ff.output:
            arc.update({k: tabs[o][k] for k in keys[4:]})
        res["arcs"].append(arc)
    idle_edge = _other(ff.edge)
    res["clock_power"] = {f"{idle_edge}_power": idle}
    res["min_pulse_width"] = widths
    res["wall_s"] = round(time.monotonic() - t0, 2)
    return res


# -- fresh runs off the grid (checks) -------------------------------------------------------
def toggle_arc_values(cell, corner, out, slew_ns, load_pf, build_dir):
    """CLK -> `out` at one (slew, load) point: {cell_rise: ns, ...}."""
    b = ToggleBench(cell, corner, build_dir)
    b.add_toggle_arc(out, 0, 0, at=(slew_ns, load_pf))
    (_tag, vals), = b.run()
    vdd = corner.vdd
    per = {}
    for n in range(2):
        vb, d, s, e, q, va = vals[8 * n:8 * n + 6]
        per["rise" if vb < vdd / 2 else "fall"] = (d, abs(s), e, q, va)
    flat = [x for e in ("rise", "fall") for x in per[e]]
    return edge_values(vdd, "rise", load_pf, flat)


# -- checks of a written Liberty against fresh simulation (tests/test_div2_views.py) ---------
def slew_limit_check(lib_path, cell, corner, build_dir):
    """Re-simulate the toggle at the clock slew the Liberty claims (its CLK max_transition):
    (claimed ns, toggles at the grid's smallest and largest load)."""
    return claimed_slew_check(lib_path, cell.name, Flop(cell).clock,
                              lambda slews: toggle_slews(cell, corner, build_dir, slews))


def toggle_resim_values(lib, cell, corner, build_dir):
    """The simulation of toggle_resim_check (checks.clock_resim_values) for a parsed
    Liberty: CLK -> every output at the off-grid point below its claimed slew limit."""
    ff = Flop(cell)
    return clock_resim_values(
        lib, cell.name, ff.clock, ff.outputs,
        lambda o, slew, load: toggle_arc_values(cell, corner, o, slew, load, build_dir))


def toggle_resim_check(lib_path, cell, corner, build_dir, tol=RESIM_TOL):
    """Re-simulate CLK -> every output off-grid; rows (output, table, simulated,
    interpolated, relative error, ok)."""
    lib = read_liberty(lib_path)
    return clock_resim_rows(lib, cell.name, Flop(cell).clock,
                            toggle_resim_values(lib, cell, corner, build_dir), tol)
