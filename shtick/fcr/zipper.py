"""The zipper full adder of Fig. 3 of Jinhui Wang, Na Gong and Eby G. Friedman, "PNS-FCR:
Flexible Charge Recycling Dynamic Circuit Technique for Low-Power Microprocessors" (the
paper below; Section III-C, Flexible Charge Recycling Technique) on extracted netlists:
n-type Sum (its DN is Nn), p-type Carry (its DP is Np) and the FCR switch between them, at
tt and ss.

As in the paper, Nn discharges when the sum is 0 (n_sum's evaluate network is the XNOR
of a, b, c) and Np charges when the carry is 1, so the paper's vectors (1,1,0), (1,0,1),
(0,1,1) leave Nn low and Np high after evaluate: the recycling case. The switch (cell fcr)
is M5 gated by CLKB in series with M6 diode-connected from Np, so in precharge charge flows
Np -> Nn only while Np is above Nn by M6's threshold.

Clocking: CLK low is precharge (n_sum's PMOS precharges Nn; CLKB high, p_carry's NMOS
discharges Np and the FCR switch conducts); CLK high is evaluate. CLK and CLKB are ideal
complementary ramps of RAMP_NS (0-100 %), i.e. about a mid-table slew of the library.
Timeline (period PERIOD_NS): precharge 0..T/2, evaluate 1, precharge 2 (the measured
window: Nn and Np were set by evaluate 1), evaluate 2 (outputs checked again, after a
precharge with recycling).

Inputs: n_sum is dual rail (A, AN, ...), p_carry is active low (AN = NOT a), as the CDL
says; they are held for the whole run (n_sum's footer and p_carry's header are off in
precharge). The full adder's outputs: n_sum's pin SN is the static inverter of Nn, so
SN = NOT (a xor b xor c) and the sum is S = NOT SN; CO = NOT maj(a, b, c) (p_carry's
static inverter of Np, active low, as a p-type stage delivers it).

Clock energy is counted as a CMOS driver would draw it: VDD x the charge each clock source
delivers on its rising edge in the cycle.
"""
import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shtick.characterise import corners as C
from shtick.fcr import spice

PERIOD_NS = 4.0
RAMP_NS = 0.2
LOAD_PF = C.INDEX_LOAD_PF[2]        # on S and CO
PAPER_VECTORS = [(1, 1, 0), (1, 0, 1), (0, 1, 1)]
VARIANTS = ("fcr", "nofcr")
# A logic level is read at the end of an evaluate phase: 1 above HI, 0 below LO (x VDD).
HI, LO = 0.9, 0.1
# The recycling path "conducts": the switch delivers at least this share of the charge
# Nn receives in precharge (switch + n_sum's supply, an upper bound on the PMOS's share).
# Chosen before any measurement as "a real share, not leakage"; the ideal charge sharing
# of eq. 8 (Cp = Cn, Vth 0.6 V at 3.3 V) would give about 40 %.
MIN_SHARE = 0.1


def expected(vec):
    """Logic values of the sum S (= NOT SN, n_sum's pin) and of CO."""
    a, b, c = vec
    return {"S": a ^ b ^ c, "CO": 1 - int(a + b + c >= 2)}


def level(x, vdd):
    """1 above HI x VDD, 0 below LO x VDD, None in between."""
    return 1 if x > HI * vdd else 0 if x < LO * vdd else None


def windows():
    h = PERIOD_NS * 1e-9 / 2
    return {"eval1": (h, 2 * h), "pre2": (2 * h, 3 * h), "eval2": (3 * h, 4 * h)}


def deck(corner, nets, vec, variant):
    """nets: {cell: extracted netlist path}. variant: fcr (the switch between Nn and Np) |
    nofcr (the same bench without it)."""
    if variant not in VARIANTS:
        raise ValueError(f"zipper bench variant {variant!r}: not one of {VARIANTS}")
    v = corner.vdd
    h, r = PERIOD_NS / 2, RAMP_NS
    stop = 2 * PERIOD_NS
    a, b, c = vec
    lv = lambda x: v * x
    lines = spice.header(corner, [nets["n_sum"], nets["p_carry"], nets["fcr"]],
                         f"zipper full adder {vec} {variant}")
    lines += [f"VDDN vddn 0 {v}", f"VDDP vddp 0 {v}", f"VDDF vddf 0 {v}",
              f"VCLK clk 0 PULSE(0 {v} {h}n {r}n {r}n {h - r}n {PERIOD_NS}n)",
              f"VCLKB clkb 0 PULSE({v} 0 {h}n {r}n {r}n {h - r}n {PERIOD_NS}n)"]
    for name, x in (("a", a), ("b", b), ("c", c)):
        lines += [f"V{name}t {name}t 0 {lv(x)}", f"V{name}f {name}f 0 {lv(1 - x)}"]
    # n_sum: SN DN A AN B BN C CN CLK VDD VSS ; p_carry: CO DP AN BN CN CLKB VDD VSS
    # fcr: NN NP CLKB VDD VSS
    lines += ["XSUM sn nn at af bt bf ct cf clk vddn 0 n_sum",
              "XCAR co np af bf cf clkb vddp 0 p_carry",
              f"CLS sn 0 {LOAD_PF}p", f"CLC co 0 {LOAD_PF}p"]
    if variant == "fcr":
        lines += ["VSW nn nnf 0", "XFCR nnf np clkb vddf 0 fcr"]
    vecs = "v(clk) v(clkb) v(nn) v(np) v(sn) v(co) i(vddn) i(vddp) i(vddf) i(vclk) i(vclkb)"
    if variant == "fcr":
        vecs += " i(vsw)"
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {stop}n 0 5p", f"wrdata wave.txt {vecs}",
              'echo "done 1" >> results.txt', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _integ(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def _at(t, y, t0):
    return float(np.interp(t0, t, y))


def _cross_up(t, y, level, t0, t1):
    """First time in [t0, t1] y crosses `level` upward (None if it does not)."""
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    k = np.nonzero((yy[:-1] < level) & (yy[1:] >= level))[0]
    if not len(k):
        return None
    i = k[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def analyse(wave, vdd):
    d = np.loadtxt(wave, skiprows=1)
    names = Path(wave).read_text().splitlines()[0].split()
    col = {n.lower(): d[:, k] for k, n in enumerate(names)}
    t = col["time"]
    w = windows()
    e1, p2, e2 = w["eval1"], w["pre2"], w["eval2"]
    eps = 10e-12
    sw = col.get("i(vsw)")
    # CLK falls (precharge edge) at the start of pre2, 50 % at ramp/2
    edge = p2[0] + RAMP_NS * 1e-9 / 2
    m = {
        "SN1": _at(t, col["v(sn)"], e1[1] - eps), "CO1": _at(t, col["v(co)"], e1[1] - eps),
        "SN2": _at(t, col["v(sn)"], e2[1] - eps), "CO2": _at(t, col["v(co)"], e2[1] - eps),
        "NN_e1": _at(t, col["v(nn)"], e1[1] - eps), "NP_e1": _at(t, col["v(np)"], e1[1] - eps),
        "NN_p2": _at(t, col["v(nn)"], p2[1] - eps), "NP_p2": _at(t, col["v(np)"], p2[1] - eps),
        # charge into Nn through the switch (VSW's current flows nn -> switch)
        "q_sw_pre": 0.0 if sw is None else -_integ(t, sw, *p2),
        # its forward part alone (charge into Nn only while it flows that way)
        "q_sw_pre_in": 0.0 if sw is None else _integ(t, np.clip(-sw, 0, None), *p2),
        "q_sw_eval": 0.0 if sw is None else -_integ(t, sw, *e2),
        "t50": None, "t90": None,
    }
    for k, sup in (("n", "i(vddn)"), ("p", "i(vddp)"), ("f", "i(vddf)")):
        for win, (a, b) in (("pre", p2), ("eval", e2)):
            m[f"q_vdd{k}_{win}"] = -_integ(t, col[sup], a, b)
    m["q_clkb_rise"] = -_integ(t, np.clip(-col["i(vclkb)"], 0, None) * -1, *p2)
    m["q_clk_rise"] = -_integ(t, np.clip(-col["i(vclk)"], 0, None) * -1, *e2)
    m["E_pre"] = vdd * (m["q_vddn_pre"] + m["q_vddp_pre"] + m["q_vddf_pre"])
    m["E_eval"] = vdd * (m["q_vddn_eval"] + m["q_vddp_eval"] + m["q_vddf_eval"])
    m["E_clk"] = vdd * (m["q_clkb_rise"] + m["q_clk_rise"])
    for frac in (50, 90):
        tc = _cross_up(t, col["v(nn)"], vdd * frac / 100, p2[0], p2[1])
        m[f"t{frac}"] = None if tc is None else tc - edge
    return m


def tag(corner_name, variant, vec):
    """The folder, under simulate's work folder, of one bench run."""
    return f"{corner_name}_{variant}_{''.join(map(str, vec))}"


def run_decks(decks, work):
    """decks: {(corner name, variant, vector): deck text} -> {the same key: analyse's metrics};
    each deck runs in work / tag(*key), all in parallel."""
    work = Path(work)
    jobs = {k: (d, work / tag(*k)) for k, d in decks.items()}
    spice.run_many(jobs)
    return {k: analyse(wdir / "wave.txt", C.CORNERS[k[0]].vdd)
            for k, (_, wdir) in jobs.items()}


def simulate(nets, corner_names=("tt", "ss"), vectors=None, variants=VARIANTS, work=None):
    """{corner: {variant: {vector: metrics}}}, all runs in parallel."""
    vectors = vectors or all_vectors()
    decks = {(cn, var, vec): deck(C.CORNERS[cn], nets, vec, var)
             for cn, var, vec in itertools.product(corner_names, variants, vectors)}
    out = {}
    for (cn, var, vec), m in run_decks(decks, work).items():
        out.setdefault(cn, {}).setdefault(var, {})[vec] = m
    return out


def all_vectors():
    return list(itertools.product((0, 1), repeat=3))


@dataclass
class Verdict:
    ok: bool
    failures: list = field(default_factory=list)
    recycle_vectors: list = field(default_factory=list)
    shortfalls: list = field(default_factory=list)   # below the MIN_SHARE target

    @property
    def effective(self):
        return self.ok and not self.shortfalls


def recycling(m, vdd):
    """Nn low and Np high at the end of evaluate 1: the state the switch recycles from."""
    return m["NN_e1"] < LO * vdd and m["NP_e1"] > HI * vdd


def zipper_check(dut, base, vdd):
    """dut, base: {vector: metrics} of the circuit under test and of the same bench without
    the switch. Passes when
    (b) S = NOT SN and CO are right at the end of both evaluate phases for every vector
        simulated (the paper's three and any others), and
    (a) each of the paper's vectors (1,1,0), (1,0,1), (0,1,1) is simulated and is a
        recycling case (Nn low, Np high after evaluate), the recycling path conducts (charge
        flows from Np into Nn through the switch in the following precharge), and Nn reaches
        50 % and 90 % of VDD sooner after the precharge edge than without the switch (our
        test of the specification's Proof item on the full-adder vectors "where the paper
        says the recycling path conducts"). Whether the switch carries MIN_SHARE of Nn's
        precharge charge (our effectiveness target) is recorded in Verdict.shortfalls and
        reported beside it.
    Any other vector that is a recycling case is held to (a) as well."""
    v = Verdict(True)
    for vec, m in sorted(dut.items()):
        exp = expected(vec)
        for k in (1, 2):
            sn, co = m[f"SN{k}"], m[f"CO{k}"]
            lsn = level(sn, vdd)
            s = None if lsn is None else 1 - lsn
            if s != exp["S"]:
                v.failures.append(f"{vec}: S = NOT SN with SN = {sn:.3g} V at the end of "
                                  f"evaluate {k}, expected S = {exp['S']}")
            if level(co, vdd) != exp["CO"]:
                v.failures.append(f"{vec}: CO = {co:.3g} V at the end of evaluate {k}, "
                                  f"expected {exp['CO']}")
    for vec in PAPER_VECTORS:
        if vec not in dut:
            v.failures.append(f"{vec}: the paper's vector was not simulated")
    targets = sorted(set(PAPER_VECTORS) | {vec for vec, m in dut.items() if recycling(m, vdd)})
    for vec in targets:
        if vec not in dut:
            continue
        m = dut[vec]
        if not recycling(m, vdd):
            v.failures.append(f"{vec}: Nn = {m['NN_e1']:.3g} V, Np = {m['NP_e1']:.3g} V after "
                              f"evaluate: not the recycling state (Nn low, Np high)")
            continue
        v.recycle_vectors.append(vec)
        share = m["q_sw_pre"] / max(m["q_sw_pre"] + m["q_vddn_pre"], 1e-30)
        if not m["q_sw_pre"] > 0:
            v.failures.append(f"{vec}: no charge flows from Np into Nn through the switch in "
                              f"precharge ({m['q_sw_pre'] * 1e15:.3g} fC)")
        elif not share >= MIN_SHARE:
            # conducts, but below our effectiveness target: reported, not a pass mark
            v.shortfalls.append(f"{vec}: the switch carries {share:.1%} of Nn's precharge "
                                f"charge ({m['q_sw_pre'] * 1e15:.3g} fC), below {MIN_SHARE:.0%}")
        b = base.get(vec)
        for k in ("t50", "t90"):
            if b is None or m[k] is None or b[k] is None or not m[k] < b[k]:
                v.failures.append(f"{vec}: Nn {k} after the precharge edge {m[k]} s with "
                                  f"the switch, {None if b is None else b[k]} s without: "
                                  f"not earlier")
    v.ok = not v.failures
    return v
