"""One ngspice deck per cell and corner: every measurement of the cell in one batch run.

The deck holds the cell once, sources whose levels and edges are `.param`s, and a
`.control` script that, per point, sets the params (alterparam + reset), runs a transient
or an operating point, measures, and echoes one tagged line to results.txt. Python parses
that file; ngspice's echo prints 6 significant digits, so the numbers are the same on
every run.

Transient of a timing point: the arc's input ramps 0 -> VDD at T1 and back at T2, its side
inputs held at a sensitising vector, the output loaded by C. The first half gives one output
edge, the second the other; each half's supply energy and input charge are integrated
separately.
"""
import itertools
import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from shtick.bench import counts
from shtick.characterise import corners as C
from shtick.characterise.netlist import netlist_file
from shtick.views.logic import Logic, arcs

T1 = 0.2e-9           # s, start of the first input ramp
SETTLE_S = 2e-9       # s, settling time after a ramp, plus R_SETTLE * load
R_SETTLE = 1e5        # ohm: pessimistic (> 5 x) output resistance of the weakest hv cell
RAMP_FULL = 100.0 / (C.SLEW_HI_PCT - C.SLEW_LO_PCT)   # 0-100 % ramp per 20-80 % slew


@dataclass(frozen=True)
class Point:
    tag: str          # echoed back with the results
    arc: int          # index into Bench.arcs
    slew_ns: float
    load_pf: float


def sensitising_vector(logic, inp, out):
    """Side-input values (first in counting order) for which flipping `inp` flips `out`.
    For a non-unate arc this fixes one of its senses (documented in the Liberty writer)."""
    table = dict(logic.truth_table())
    i, o = logic.inputs.index(inp), logic.outputs.index(out)
    for bits, outs in table.items():
        if bits[i] == 0:
            hi = bits[:i] + (1,) + bits[i + 1:]
            a, b = outs[o], table[hi][o]
            if a in (0, 1) and b in (0, 1) and a != b:
                side = {p: v for p, v in zip(logic.inputs, bits) if p != inp}
                return side, ("rise" if b > a else "fall")
    raise ValueError(f"{logic.cell.name}: no vector sensitises {inp} -> {out}")


class Bench:
    def __init__(self, cell, corner, build_dir=None):
        self.cell, self.corner, self.build_dir = cell, corner, build_dir
        self.logic = Logic(cell)
        self.arcs = arcs(cell)
        self.vdd = corner.vdd
        self.lines = []

    # -- deck ------------------------------------------------------------------------
    def header(self, netlist_name):
        lg, v = self.logic, self.vdd
        params = [f"vdd={v}", "td=1", "ramp=1e-10", "pw=1", "itie=0"]
        params += [f"lo_{p}=0 hi_{p}=0" for p in lg.inputs]
        params += [f"cl_{p}=1e-15" for p in lg.outputs]
        pins = {lg.vdd: "VDD", lg.vss: "VSS"}
        nodes = " ".join(pins.get(p, p) for p in self.cell.pins)
        out = [f"* shtick characterisation: {self.cell.name} at {self.corner.library}",
               f".lib {C.MODEL_LIB} {self.corner.section}",
               f".temp {self.corner.temp}",
               f".include {netlist_name}",
               ".param " + " ".join(params),
               f"XDUT {nodes} {self.cell.name}",
               "VVDD VDD 0 DC {vdd} AC 1",
               "VVSS VSS 0 DC 0"]
        for p in lg.inputs:
            out.append(f"V_{p} {p} 0 PULSE({{lo_{p}}} {{hi_{p}}} {{td}} {{ramp}} {{ramp}} "
                       "{pw} 1)")
        for p in lg.outputs:
            out.append(f"CL_{p} {p} 0 {{cl_{p}}}")
            # tie DC load: itie > 0 draws current out of the pin (sourcing), < 0 pushes in
            out.append(f"IT_{p} {p} 0 DC {{itie}}")
        return out

    def _set(self, **params):
        for k, val in params.items():
            self.lines.append(f"alterparam {k}={val:.6g}")
        self.lines.append("reset")

    def add_timing(self, pt):
        """Transient of one (arc, slew, load) point; echoes delays, transitions, supply
        energy, input charge and the settled output levels of both halves."""
        inp, out, _ = self.arcs[pt.arc]
        side, first = sensitising_vector(self.logic, inp, out)
        second = "fall" if first == "rise" else "rise"
        ramp = pt.slew_ns * 1e-9 * RAMP_FULL
        load = pt.load_pf * 1e-12
        half = ramp + SETTLE_S + R_SETTLE * load
        t2 = T1 + half
        stop = t2 + half
        # step cap: 1/20 of the faster of the input ramp and a rough output edge
        tmax = min(max(min(ramp, 1e-11 + 1e4 * load) / 20, 1e-12), 1e-10)
        params = {"td": T1, "ramp": ramp, "pw": t2 - T1 - ramp}
        for p in self.logic.inputs:
            lvl = self.vdd if p == inp else self.vdd * side.get(p, 0)
            params[f"lo_{p}"] = 0.0 if p == inp else lvl
            params[f"hi_{p}"] = lvl
        params.update({f"cl_{p}": load if p == out else C.INDEX_LOAD_PF[3] * 1e-12
                       for p in self.logic.outputs})
        self._set(**params)
        v, k = self.vdd, len(self.lines)
        lo, hi, mid = v * C.SLEW_LO_PCT / 100, v * C.SLEW_HI_PCT / 100, v * C.DELAY_PCT / 100
        m = [f"tran {tmax / 4:.4g} {stop:.6g} 0 {tmax:.4g}"]
        names = []
        for n, (iedge, oedge, a, b) in enumerate((("rise", first, 0, t2),
                                                  ("fall", second, t2, stop)), 1):
            s0, s1 = (lo, hi) if oedge == "rise" else (hi, lo)
            m += [f"meas tran d{n}_{k} trig v({inp}) val={mid:.6g} {iedge}=1 "
                  f"targ v({out}) val={mid:.6g} {oedge}=1",
                  f"meas tran s{n}_{k} trig v({out}) val={s0:.6g} {oedge}=1 "
                  f"targ v({out}) val={s1:.6g} {oedge}=1",
                  f"meas tran e{n}_{k} integ i(VVDD) from={a:.6g} to={b:.6g}",
                  f"meas tran q{n}_{k} integ i(V_{inp}) from={a:.6g} to={b:.6g}",
                  f"meas tran v{n}_{k} find v({out}) at={b - 1e-12:.6g}"]
            names += [f"{x}{n}_{k}" for x in "dseqv"]
        self.lines += m
        # edge order: output edges `first` then `second`, named so the parser needs no logic
        self._echo(f"T {pt.tag} {first} {pt.load_pf:.6g}", names)

    def add_leakage(self):
        """Operating point per input vector: supply current (incl. inputs' gate current)."""
        for bits in itertools.product((0, 1), repeat=len(self.logic.inputs)):
            params = {"td": 1.0}
            for p, b in zip(self.logic.inputs, bits):
                params[f"lo_{p}"] = params[f"hi_{p}"] = self.vdd * b
            self._set(**params)
            self._op_power(zip(self.logic.inputs, bits),
                           "L " + ("".join(map(str, bits)) or "-"))

    def _op_power(self, levels, tag, extra=()):
        """Operating point; echoes (lk_k) the power drawn from VDD and from the input
        sources at `levels` [(pin, 0/1)], plus the `extra` terms (other sources)."""
        k = len(self.lines)
        self.lines.append("op")
        terms = [f"i(VVDD)*{self.vdd}"] + [f"i(V_{p})*{self.vdd * b}" for p, b in levels]
        self.lines.append(f"let lk_{k} = -({' + '.join(terms + list(extra))})")
        self._echo(tag, [f"lk_{k}"])

    def add_supply_cap(self, f=1e6):
        """VDD-VSS small-signal capacitance at 1 MHz, inputs low (the decap's figure)."""
        params = {"td": 1.0, **{f"lo_{p}": 0.0 for p in self.logic.inputs},
                  **{f"hi_{p}": 0.0 for p in self.logic.inputs}}
        self._set(**params)
        k = len(self.lines)
        self.lines += [f"ac lin 1 {f:g} {f:g}",
                       f"let cs_{k} = -imag(i(VVDD))/(2*pi*{f:g})"]
        self._echo("C", [f"cs_{k}"])

    def add_tie_dc(self, out, current):
        """Operating point with `current` (A) drawn out of (> 0) or pushed into (< 0) `out`."""
        self._set(itie=current, td=1.0)
        k = len(self.lines)
        self.lines += ["op", f"let vt_{k} = v({out})"]
        self._echo(f"D {out} {current:.6g}", [f"vt_{k}"])

    def _echo(self, tag, names):
        self.lines.append(f'echo "{tag} ' + " ".join(f"$&{n}" for n in names)
                          + '" >> results.txt')
        self.lines.append("destroy all")

    def deck(self, netlist_name):
        return "\n".join(self.header(netlist_name) + [".control", "set noaskquit"]
                         + self.lines + ["quit", ".endc", ".end"]) + "\n"

    # -- run -------------------------------------------------------------------------
    def netlist(self, work):
        """Write the cell's netlist into `work`; returns its path."""
        return netlist_file(self.build_dir, self.cell, work / "cell.sp")

    def parse(self, text):
        """Result lines -> [(tag fields, [floats])]; benches with other tags override."""
        return parse_results(text, self.cell.name)

    def run(self, keep_dir=None):
        """Run the deck in a scratch directory (or keep_dir); returns parsed result lines."""
        work = Path(keep_dir) if keep_dir else Path(tempfile.mkdtemp(prefix="shtick_char_"))
        try:
            # the kit's .spiceinit (OSDI model loading, copied, never committed) with one
            # thread per ngspice: the pool runs one process per core
            work, env = C.ngspice_dir(work)
            netlist = self.netlist(work)
            deck = self.deck(Path(netlist).name)
            text = C.run_deck(work, env, deck, f"{self.cell.name} ({self.corner.name})")
            counts.ngspice_run(self, deck, text, work)   # transients, bisection trials
            return self.parse(text)
        finally:
            if not keep_dir:
                shutil.rmtree(work, ignore_errors=True)


HEADS = {"T": 6, "L": 2, "C": 1, "D": 3}     # tag fields before the numbers, per tag


def parse_results(text, cell, heads=HEADS):
    """Tagged lines -> list of (tag fields, [floats]); a missing measurement (a '$&' left
    in the line or a non-number) is an error naming the cell and the line."""
    rows = []
    for line in text.splitlines():
        f = line.split()
        head = heads[f[0]]
        try:
            vals = [float(x) for x in f[head:]]
        except ValueError:
            raise RuntimeError(f"{cell}: measurement failed: {line}") from None
        if not all(math.isfinite(x) for x in vals):
            raise RuntimeError(f"{cell}: measurement not finite: {line}")
        rows.append((f[:head], vals))
    return rows
