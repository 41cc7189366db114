"""The quantities of eq. 15 of Jinhui Wang, Na Gong and Eby G. Friedman, "PNS-FCR: Flexible
Charge Recycling Dynamic Circuit Technique for Low-Power Microprocessors" (the paper below;
Section III-D, Power Efficiency of PNS-FCR), measured in ngspice on the extracted netlists.

Capacitances are large-signal charges: at each DC bias V of the node (0 .. VDD in STEPS
steps) an AC analysis at F_HZ gives the node's small-signal capacitance C(V) =
Im(Y)/(2 pi f); the charge to take the node from 0 to VDD is the trapezoid integral of C(V),
and the reported capacitance is that charge over VDD. This counts the devices' junction,
overlap and gate charge (PSP model) and the Magic wiring capacitors, and it follows the
output inverter as the node moves (so its Miller charge is in).

- Cn: n_sum's DN in precharge (CLK = 0, inputs at the recycling vector, SN loaded as in
  the zipper bench); Cp: p_carry's DP in precharge (CLKB = VDD, inputs likewise). Both
  without the switch.
- The switch (cell fcr) is M5 (NN - m, gate CLKB) in series with M6 (m - NP, gate and
  drain NP). Its capacitances are measured on a copy of its extracted netlist in which
  M6's gate terminal is a port G6 of its own and the internal node m is a port M (the
  same devices, geometry and wiring capacitors; only the node names differ):
  - Cr = Cr5 + Cr6, the gate capacitance of M5 and M6 (the paper's C_r, E_r = C_r Vdd^2):
    Cr5 from the clock: CLKB swept, NN at 0, NP = G6 at VDD (the switch's state when
    precharge starts after a recycling evaluate), m free;
    Cr6 from NP: G6 and NP swept together (both AC-driven, only G6's current read, so
    M6's gate-drain capacitance, between two terminals of one node, does not count),
    CLKB at VDD and NN at 0 (M5 on, the recycling state), m free.
  - Cpr, the switch's diffusion capacitance (the paper's C_pr to the grounded substrate):
    NN, m, NP and G6 swept together, CLKB at 0 (both devices off), the currents of NN, m
    and NP read (not G6's): the three diffusions' junctions, their overlap to CLKB and
    their wiring capacitors to the fixed nets.
- Vth: constant-current threshold of one hv NMOS of the switch's size, Vds = VDS_V,
  Id = ICRIT_A x W/L, source at 0, bulk at -Vsb: at Vsb 0 (used in eq. 15, as the paper's
  single Vth) and at Vsb = (VDD - Vth0)/2, the source voltage of the diode M6 where the
  ideal Cp = Cn charge sharing of the paper's eq. 8 would end (body effect).
"""
import re
from pathlib import Path

import numpy as np

from shtick.characterise import corners as C
from shtick.fcr import spice
from shtick.fcr.zipper import LOAD_PF

STEPS = 330         # 10 mV at 3.3 V: the output inverter's Miller peak is resolved
F_HZ = 1e6
VDS_V = 0.05
ICRIT_A = 1e-7
L_UM = 0.45


def _cv_sweep(corner, include, instance, extra, forced, work, read=None):
    """forced: node names driven by one DC source each (AC 1), all at the same bias;
    read: the subset whose source currents are summed (default: all)."""
    v = corner.vdd
    read = forced if read is None else read
    lines = spice.header(corner, include, "C(V) sweep") + [instance] + extra
    lines += [f"VF{k} {n} 0 DC 0 AC 1" for k, n in enumerate(forced)]
    body = [".control", "set noaskquit", f"let vv = vector({STEPS + 1}) * {v / STEPS}",
            f"let cc = vector({STEPS + 1}) * 0", "let k = 0",
            f"while k < {STEPS + 1}"]
    for j in range(len(forced)):
        body.append(f"alter VF{j} dc = vv[k]")
    isum = " + ".join(f"i(VF{forced.index(n)})" for n in read)
    body += [f"ac lin 1 {F_HZ:g} {F_HZ:g}",
             f"let cc[k] = -imag({isum})/(2*pi*{F_HZ:g})",
             "destroy all",
             "let k = k + 1", "end"]
    body += ["let ccv = cc", 'echo "C $&ccv" >> results.txt', "quit", ".endc", ".end"]
    return "\n".join(lines + body) + "\n"


def _charge_cap(cs, vdd):
    vs = np.linspace(0, vdd, len(cs))
    q = float(np.sum((vs[1:] - vs[:-1]) * (np.array(cs[1:]) + np.array(cs[:-1])) / 2))
    return q / vdd


def switch_devices(fcr_netlist):
    """(M5 card, M6 card, internal node, width um) of the extracted switch: M5 is gated
    by CLKB, M6 has NP on its gate and on one diffusion; m is M6's other diffusion."""
    cards = [l.split() for l in Path(fcr_netlist).read_text().splitlines()
             if l[:1].upper() == "X"]
    m5 = [f for f in cards if f[2] == "CLKB"]
    m6 = [f for f in cards if f[2] == "NP" and "NP" in (f[1], f[3])]
    if len(cards) != 2 or len(m5) != 1 or len(m6) != 1:
        raise ValueError(f"{fcr_netlist}: expected M5 (gate CLKB) and M6 (diode on NP)")
    m5, m6 = m5[0], m6[0]
    m = m6[3] if m6[1] == "NP" else m6[1]
    if m not in (m5[1], m5[3]) or "NN" not in (m5[1], m5[3]):
        raise ValueError(f"{fcr_netlist}: M5 does not join NN to M6")
    w = {float(re.fullmatch(r"w=([0-9.]+)u", p).group(1)) for f in (m5, m6) for p in f
         if p.startswith("w=")}
    if len(w) != 1:
        raise ValueError(f"{fcr_netlist}: M5 and M6 differ in width {sorted(w)}")
    return m5, m6, m, w.pop()


def split_switch(fcr_netlist, out):
    """Write `out`: subckt fcr_meas NN NP CLKB VDD VSS G6 M, the extracted switch with
    M6's gate on G6 and the internal node on M (see the module doc)."""
    m5, m6, m, _ = switch_devices(fcr_netlist)
    text = Path(fcr_netlist).read_text()
    lines = []
    for line in text.splitlines():
        f = line.split()
        if f[:1] and f[0].lower() == ".subckt":
            line = ".subckt fcr_meas NN NP CLKB VDD VSS G6 M"
        elif f[:1] == [m6[0]]:
            f[2] = "G6"
            line = " ".join(f)
        if not line.startswith("*"):
            line = re.sub(rf"(?<![\w]){re.escape(m)}(?![\w])", "M", line)
        lines.append(line)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def vth_deck(corner, w, vsb):
    l = L_UM
    i = ICRIT_A * w / l
    lines = spice.header(corner, [], f"constant-current Vth at Vsb {vsb:.4g} V")
    lines += [f"VD d 0 {VDS_V}", "VG g 0 0", f"VB b 0 {-vsb:.6g}",
              f"XM d g 0 b sg13_hv_nmos w={w}u l={l}u",
              ".control", "set noaskquit", f"dc VG 0 {corner.vdd} 0.001",
              f"let id = -i(VD)", f"meas dc vth when id={i:.6g} rise=1",
              'echo "VTH $&vth" >> results.txt', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs(corner, nets, vec, work, meas_net, w):
    """ngspice decks for one corner: {name: (deck, dir)}."""
    v = corner.vdd
    a, b, c = vec
    work = Path(work)
    n_inst = "XSUM sn dn at af bt bf ct cf clk vdd 0 n_sum"
    ins = []
    for name, x in (("a", a), ("b", b), ("c", c)):
        ins += [f"V{name}t {name}t 0 {v * x}", f"V{name}f {name}f 0 {v * (1 - x)}"]
    sup = [f"VDD vdd 0 {v}"]
    sw = "XF nn np clkb vdd 0 g6 m fcr_meas"
    out = {
        "Cn": (_cv_sweep(corner, [nets["n_sum"]], n_inst,
                         sup + ins + ["VCLK clk 0 0", f"CLS sn 0 {LOAD_PF}p"], ["dn"], work),
               work / "Cn"),
        "Cp": (_cv_sweep(corner, [nets["p_carry"]], "XCAR co dp af bf cf clkb vdd 0 p_carry",
                         sup + ins + [f"VCLKB clkb 0 {v}", f"CLC co 0 {LOAD_PF}p"], ["dp"],
                         work),
               work / "Cp"),
        "Cr5": (_cv_sweep(corner, [meas_net], sw,
                          sup + ["VNN nn 0 0", f"VNP np 0 {v}", f"VG6 g6 0 {v}"], ["clkb"],
                          work), work / "Cr5"),
        "Cr6": (_cv_sweep(corner, [meas_net], sw, sup + ["VNN nn 0 0", f"VCB clkb 0 {v}"],
                          ["g6", "np"], work, read=["g6"]), work / "Cr6"),
        "Cpr": (_cv_sweep(corner, [meas_net], sw, sup + ["VCB clkb 0 0"],
                          ["nn", "m", "np", "g6"], work, read=["nn", "m", "np"]),
                work / "Cpr"),
        "Vth": (vth_deck(corner, w, 0.0), work / "Vth"),
    }
    return out


def measure(nets, vec, corner_names=("tt", "ss"), work=None):
    """{corner: {Cn, Cp, Cr5, Cr6, Cr, Cpr (F), Vth, Vth_sb, Vsb (V), W (um),
    cv: {name: [C(V) F]}}}."""
    work = Path(work)
    meas_net = split_switch(nets["fcr"], work / "fcr_meas.spice")
    w = switch_devices(nets["fcr"])[3]
    all_jobs = {}
    for cn in corner_names:
        for k, job in jobs(C.CORNERS[cn], nets, vec, work / cn, meas_net, w).items():
            all_jobs[(cn, k)] = job
    res = spice.run_many(all_jobs)
    out = {}
    for (cn, k), r in res.items():
        d = out.setdefault(cn, {"cv": {}, "W": w})
        if k == "Vth":
            d["Vth"] = r["VTH"][0]
        else:
            d["cv"][k] = r["C"]
            d[k] = _charge_cap(r["C"], C.CORNERS[cn].vdd)
    sb = {}
    for cn in corner_names:
        d, vdd = out[cn], C.CORNERS[cn].vdd
        d["Cr"] = d["Cr5"] + d["Cr6"]
        d["Vsb"] = (vdd - d["Vth"]) / 2
        sb[cn] = (vth_deck(C.CORNERS[cn], w, d["Vsb"]), work / cn / "Vth_sb")
    for cn, r in spice.run_many(sb).items():
        out[cn]["Vth_sb"] = r["VTH"][0]
    return out
