"""The layout and view gates at their limits: every gate (a check with a limit) has a case
just past its limit on each side it bounds, which the check must refuse, and one just
inside, which it must pass. Each case is one test with its own `gate` marker row (conftest.py).

Limits are read where the checks take them, never typed: the kit's rules and grid
(shtick.tech.frame), our template (tech/sg13g2_hv.toml), netgen's setup file in the kit.
The cells are inv_x1 (cells/row.cdl) and, for the dynamic-node check, g_domino_and2
(tests/cases/generic.cdl). Every damaged copy is drawn into one GDS by one KLayout run.
"""
import copy
import dataclasses
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import pytest

from shtick import cores
from shtick.build import plan_all, read_cells
from shtick.draw.gds import draw
from shtick.errors import ShtickError
from shtick.extract.magic import extract
from shtick.extract.netgen import SETUP, netgen_lvs
from shtick.netlist.cdl import parse_cdl
from shtick.plan.plan import plan_cell
from shtick.tech.frame import load_frame
from shtick.verify import context
from shtick.verify.deck import run_deck
from shtick.verify.kit_lvs import run_lvs_many
from shtick.views.lef import write_lef
from shtick.views.lef_check import check_lef

ROOT = Path(__file__).resolve().parents[1]
ROW = ROOT / "cells" / "row.cdl"
GENERIC = ROOT / "tests" / "cases" / "generic.cdl"
INV, DOMINO = "inv_x1", "g_domino_and2"
INV_CTX = INV + "__ctx"

FRAME = load_frame()
G = FRAME.grid                                               # nm, the kit's grid


def um(v_nm):
    return f"{v_nm / 1000:g}"


def gate(name, limit, case, expect, *values, kit=False):
    marks = [pytest.mark.gate(name, limit, case, expect)] + ([pytest.mark.kit] if kit else [])
    return pytest.param(*values, expect, marks=marks, id=f"{case}-{expect}".replace(" ", "_"))


# -- 1. our deck: off_track ------------------------------------------------------------------
# A signal pin's Metal1.pin centre must lie exactly on a channel track (template
# channel.tracks, y from the frame): the limit is 0 nm, bounded above and below.
OFF_TRACK_LIMIT = "0 nm off a channel track (template channel.tracks)"
OFF_TRACK = [(f"{INV}_up", +G), (f"{INV}_down", -G), (f"{INV}_on", 0)]

# -- 2. our deck: dynamic_coupling -----------------------------------------------------------
# deck.rb counts, per foreign net, the projected length of a dynamic node's Metal1 edges
# that face the net's Metal1 at a gap *under* coupling_gap_tracks Metal1 pitches
# (separation_check, Projection metrics), and flags a total *over* coupling_max_run_um.
DYN = FRAME.template["dynamic"]
RUN = round(DYN["coupling_max_run_um"] * 1000)               # nm
GAP = round(DYN["coupling_gap_tracks"] * FRAME.m1_pitch)     # nm
NEAR = FRAME.r["M1_b"]                                       # a gap well inside GAP
RUN_LIMIT = f"{um(RUN)} um total beside one net (template dynamic.coupling_max_run_um)"
GAP_LIMIT = (f"gap under {um(GAP)} um counts (template dynamic.coupling_gap_tracks x "
             f"Metal1 pitch {um(FRAME.m1_pitch)} um)")
# The grid length nearest below the template's run limit at which the product run * dbu
# of floats exceeds the limit itself (2.925: 2925 * 0.001 > 2.925): the deck compared so
# and flagged a run of exactly that limit. It now compares database units.
RUN_F = next(k * G for k in range(RUN // G, 0, -1) if k * G * 0.001 > k * G / 1000)
COUPLING = {  # tag: (run nm, gap nm, run limit nm)
    "run_past": (RUN + G, NEAR, RUN), "run_at": (RUN, NEAR, RUN),
    "gap_inside": (2 * RUN, GAP - G, RUN), "gap_outside": (2 * RUN, GAP, RUN),
    "runf_past": (RUN_F + G, NEAR, RUN_F), "runf_at": (RUN_F, NEAR, RUN_F),
}


def pin_moved(plan, frame, net, dy, name):
    """A copy of `plan` named `name` whose pin `net` (its Metal1.pin, its channel line and
    its label) sits dy nm above its track."""
    p = copy.deepcopy(plan)
    p["cell"] = name
    pin = next(q for q in p["pins"] if q["net"] == net)
    y = frame.track_y[pin["track"]]
    line = next(s for s in p["shapes"] if s[0] == "Metal1" and s[5] == net
                and (s[2] + s[4]) // 2 == y)
    for box, (lo, hi) in ((pin["box"], (1, 3)), (line, (2, 4))):
        box[lo] += dy
        box[hi] += dy
    next(l for l in p["labels"] if l["text"] == net)["y"] += dy
    return p


def coupled(plan, frame, run, gap, name):
    """A copy of `plan` named `name` whose dynamic node dn is led out of the cell on Metal1
    and runs beside a foreign wire of length `run` at edge gap `gap` (nm); dn's lead passes
    both ends of the foreign wire, so the facing run is exactly `run`."""
    p = copy.deepcopy(plan)
    p["cell"] = name
    dn = next(s for s in p["shapes"] if s[0] == "Metal1" and s[5] == "dn"
              and s[3] - s[1] > s[4] - s[2])                 # dn's channel line
    w = frame.r["M1_a"]
    x0 = p["width_nm"] + frame.m2_pitch                      # outside the cell: nothing else
    p["shapes"].append(["Metal1", dn[3] - w, dn[2], x0 + run + frame.m2_pitch, dn[4], "dn"])
    p["shapes"].append(["Metal1", x0, dn[4] + gap, x0 + run, dn[4] + gap + w, ""])
    return p


def with_max_run(frame, run_nm):
    t = copy.deepcopy(frame.template)
    t["dynamic"]["coupling_max_run_um"] = run_nm / 1000
    return dataclasses.replace(frame, template=t)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """inv_x1, inv_x1 between taps (its LVS context), and every damaged copy for the deck,
    in one GDS drawn by one KLayout run."""
    tmp = tmp_path_factory.mktemp("gates_layout")
    inv = next(c for c in read_cells(ROW, FRAME) if c.name == INV)
    dom = next(c for c in read_cells(GENERIC, FRAME) if c.name == DOMINO)
    plans, _ = plan_all([inv, dom], FRAME)
    tap = context.unlabelled_rails(plan_cell(context.context_tap(), FRAME))
    ctx = context.between_taps(INV_CTX, plans[INV], tap)
    deck = {}                                                # cell name: (cell, frame)
    out = [plans[INV], tap, ctx]
    for name, dy in OFF_TRACK:
        out.append(pin_moved(plans[INV], FRAME, "A", dy, name))
        deck[name] = (dataclasses.replace(inv, name=name), FRAME)
    for tag, (run, gap, limit) in COUPLING.items():
        name = f"{DOMINO}_{tag}"
        out.append(coupled(plans[DOMINO], FRAME, run, gap, name))
        deck[name] = (dataclasses.replace(dom, name=name), with_max_run(FRAME, limit))
    paths = []
    for p in out:
        paths.append(tmp / f"{p['cell']}.plan.json")
        paths[-1].write_text(json.dumps(p))
    gds = tmp / "gates.gds"
    draw(paths, gds, FRAME.rules, tmp)
    return {"dir": tmp, "gds": gds, "inv": inv, "plan": plans[INV], "deck": deck}


@pytest.fixture(scope="module")
def deck_results(drawn):
    """Our deck on every damaged copy: {cell name: deck result}."""
    names = list(drawn["deck"])

    def one(name):
        cell, frame = drawn["deck"][name]
        return run_deck(drawn["gds"], cell, frame, drawn["dir"] / "deck" / name)
    with ThreadPoolExecutor(cores.jobs()) as ex:
        return dict(zip(names, ex.map(one, names)))


@pytest.mark.parametrize("name,expect", [
    gate("deck off_track", OFF_TRACK_LIMIT, f"pin A {dy:+d} nm" if dy else "pin A on track",
         "fail" if dy else "pass", name)
    for name, dy in OFF_TRACK])
def test_deck_off_track(deck_results, name, expect):
    flagged = [v for v in deck_results[name]["off_track"] if v["pin"] == "A"]
    if expect == "fail":
        assert flagged, deck_results[name]
    else:
        assert deck_results[name]["off_track"] == [], deck_results[name]


@pytest.mark.parametrize("tag,expect", [
    gate("deck dynamic_coupling run", RUN_LIMIT, f"run {um(RUN + G)} um", "fail", "run_past"),
    gate("deck dynamic_coupling run", RUN_LIMIT, f"run {um(RUN)} um", "pass", "run_at"),
    gate("deck dynamic_coupling gap", GAP_LIMIT, f"gap {um(GAP - G)} um, run {um(2 * RUN)} um",
         "fail", "gap_inside"),
    gate("deck dynamic_coupling gap", GAP_LIMIT, f"gap {um(GAP)} um, run {um(2 * RUN)} um",
         "pass", "gap_outside"),
    gate("deck dynamic_coupling run (float-unsafe limit)",
         f"{um(RUN_F)} um (template limit replaced: run x dbu in floats exceeds it)",
         f"run {um(RUN_F + G)} um", "fail", "runf_past"),
    gate("deck dynamic_coupling run (float-unsafe limit)",
         f"{um(RUN_F)} um (template limit replaced: run x dbu in floats exceeds it)",
         f"run {um(RUN_F)} um", "pass", "runf_at"),
])
def test_deck_dynamic_coupling(deck_results, tag, expect):
    res = deck_results[f"{DOMINO}_{tag}"]
    run, gap, limit = COUPLING[tag]
    if expect == "fail":
        hits = [v for v in res["dynamic_coupling"] if v["net"] == "dn"]
        assert hits, res
        # the run the deck measured is the foreign wire's whole length, no more
        assert [round(v["run_um"] * 1000) for v in hits] == [run], hits
    else:
        assert res["dynamic_coupling"] == [], res
    assert all(v == [] for k, v in res.items() if k != "dynamic_coupling"), res


# -- 3. the LEF-vs-layout check --------------------------------------------------------------
# A pin's RECTs must be exactly its labelled Metal1.pin shapes; SIZE must be prBoundary.
# Each edge of pin A's RECT moved one grid step out (grown) and in (shrunk), and SIZE one
# grid step wider, narrower, taller and shorter.
EDGES = ["left", "bottom", "right", "top"]
LEF_CASES = ([gate("LEF pin RECT", "equal to its labelled Metal1.pin shape (GDS)",
                   f"pin A {edge} edge {d * G:+d} nm", "fail", ("rect", i, d * G))
              for i, edge in enumerate(EDGES) for d in (-1, +1)]
             + [gate("LEF SIZE", "equal to the prBoundary (GDS)",
                     f"{what} {d * G:+d} nm", "fail", ("size", i, d * G))
                for i, what in enumerate(["width", "height"]) for d in (-1, +1)]
             + [gate("LEF pin RECT", "equal to its labelled Metal1.pin shape (GDS)",
                     "LEF as written", "pass", ("none", 0, 0)),
                gate("LEF SIZE", "equal to the prBoundary (GDS)", "LEF as written", "pass",
                     ("none", 0, 0))])


def lef_damaged(text, what, i, d_nm):
    if what == "rect":
        m = re.search(r"PIN A\n(?:.*\n)*?\s+RECT ((?:\S+ ){4});", text)
    elif what == "size":
        m = re.search(rf"MACRO {INV}\n(?:.*\n)*?\s+SIZE (\S+ )BY (\S+ );", text)
    else:
        return text
    assert m, what
    groups = m[1].split() if what == "rect" else [m[1].strip(), m[2].strip()]
    nm = [round(float(v) * 1000) for v in groups]
    nm[i] += d_nm
    new = [f"{v / 1000:.3f}" for v in nm]
    if what == "rect":
        return text[:m.start(1)] + " ".join(new) + " " + text[m.end(1):]
    return text[:m.start(1)] + new[0] + " BY " + new[1] + " " + text[m.end(2):]


@pytest.fixture(scope="module")
def lef(drawn):
    return write_lef({INV: drawn["plan"]}, [drawn["inv"]], FRAME)


@pytest.mark.parametrize("damage,expect", LEF_CASES)
def test_lef_check(drawn, lef, tmp_path, damage, expect):
    bad = tmp_path / "case.lef"
    text = lef_damaged(lef, *damage)
    assert (text != lef) == (expect == "fail")
    bad.write_text(text)
    problems = check_lef(bad, drawn["gds"], [drawn["inv"]])
    if expect == "pass":
        assert problems == []
    elif damage[0] == "rect":
        # a RECT off its shape; where it shrank, the drawn Metal1 it leaves is obstructed by nothing
        assert any("PIN A " in p for p in problems), problems
        assert all("PIN A " in p or "drawn Metal1 not in the LEF's OBS or PINs" in p
                   for p in problems), problems
    else:
        assert problems and all("SIZE" in p for p in problems), problems


# -- 4. gate length at the netlist reader and the build --------------------------------------
# The CDL reader refuses L below the kit's minimum (Gat.a3 NMOS, Gat.a4 PMOS); the build
# refuses L below the row's length (template devices.l) or above devices.l_max.
A3, A4, L, LMAX = FRAME.r["Gat_a3"], FRAME.r["Gat_a4"], FRAME.l, FRAME.l_max
LEN_CDL = """* one gate length at a limit
.SUBCKT len_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l={ln}u
MP0 Y A VDD VDD sg13_hv_pmos w=1.48u l={lp}u
.ENDS
"""
DEV = {"n": "NMOS", "p": "PMOS", "np": "NMOS and PMOS"}


def len_cdl(tmp_path, kind, l_nm):
    """len_inv with the `kind` device(s) ("n", "p" or both, "np") at l_nm, any other at
    the row's length."""
    ls = {k: l_nm if k in kind else L for k in "np"}
    path = tmp_path / "len.cdl"
    path.write_text(LEN_CDL.format(ln=um(ls["n"]), lp=um(ls["p"])))
    return path


READER_CASES = [gate(f"gate length {rule} (CDL reader)", f"{DEV[k]} {um(a)} um (kit {rule})",
                     f"{DEV[k]} L {um(l)} um", exp, k, l, rule)
                for k, a, rule in (("n", A3, "Gat.a3"), ("p", A4, "Gat.a4"))
                for l, exp in ((a - G, "fail"), (a, "pass"))]


@pytest.mark.parametrize("kind,l_nm,rule,expect", READER_CASES)
def test_gate_length_kit_minimum(tmp_path, kind, l_nm, rule, expect):
    """The reader's check, called as shtick.build.read_cells calls it."""
    r = FRAME.rules
    path = len_cdl(tmp_path, kind, l_nm)
    read = lambda: parse_cdl(path, min_l={"n": r["Gat_a3"], "p": r["Gat_a4"]},
                             grid=FRAME.grid / 1000)
    if expect == "fail":
        with pytest.raises(ShtickError) as e:
            read()
        msg, line = str(e.value), {"n": ":4", "p": ":5"}[kind]     # MN0 / MP0's line
        assert rule in msg and "len_inv" in msg and line in msg, msg
    else:
        [cell] = read()
        assert {d.name: round(d.l * 1000) for d in cell.devices}[f"M{kind.upper()}0"] == l_nm


# N and P of an inverter share one poly, which the planner draws straight and of one
# length: a length the build must accept is given to both devices.
BUILD_CASES = [gate(f"gate length {rule} (build)", f"{um(lim)} um (template {rule})",
                    f"{DEV[k]} L {um(l)} um", exp, k, l)
               for rule, lim, past in (("devices.l", L, L - G), ("devices.l_max", LMAX, LMAX + G))
               for k, l, exp in (("n", past, "fail"), ("p", past, "fail"), ("np", lim, "pass"))]


@pytest.mark.parametrize("kind,l_nm,expect", BUILD_CASES)
def test_gate_length_build(tmp_path, kind, l_nm, expect):
    """The build's reader (shtick.build.read_cells: the kit minimum, then the template's
    devices.l and devices.l_max); a length it accepts is planned."""
    path = len_cdl(tmp_path, kind, l_nm)
    if expect == "fail":
        with pytest.raises(ShtickError) as e:
            read_cells(path, FRAME)
        kit_min = {"n": (A3, "Gat.a3"), "p": (A4, "Gat.a4")}[kind]   # the reader's, first
        want = (kit_min[1] if l_nm < kit_min[0] else "devices.l (template)") if l_nm < L \
            else "devices.l_max (template)"
        assert want in str(e.value) and "len_inv" in str(e.value), str(e.value)
    else:
        cells = read_cells(path, FRAME)
        plans, _ = plan_all(cells, FRAME)
        assert plans["len_inv"]["cell"] == "len_inv"


# -- 5. LVS: device width against the schematic's ----------------------------------------------
def netgen_tolerance(text, model, prop):
    """The `property ... tolerance {prop value}` netgen's setup file gives `model`, as
    written there (both circuits must agree)."""
    vals = set()
    for block in re.split(r"\n\s*set devices \{\}\s*\n", text)[1:]:
        if model not in re.findall(r"lappend devices (\S+)", block):
            continue
        for m in re.finditer(r"tolerance((?:\s+\{\S+\s+[^}]+\})+)", block):
            vals |= {v for k, v in re.findall(r"\{(\S+)\s+([^}\s]+)\}", m[1]) if k == prop}
    assert len(vals) == 1, (model, prop, vals)
    return vals.pop()


# netgen (base/netcmp.c, PropertyCheckMismatch) flags a double property when
# 2 |a - b| / (a + b) > tolerance (its report: "delta=1.01%, cutoff=1%"): with layout W a the schematic's W may lie within
# a (2 - t) / (2 + t) .. a (2 + t) / (2 - t). The cases step 1 pm (far below the 5 nm
# grid, far above float error) past and inside each bound.
W_TOL_TEXT = netgen_tolerance(Path(SETUP).read_text(), "sg13_hv_nmos", "w")
W_TOL = Fraction(W_TOL_TEXT)
INV_CELL = next(c for c in read_cells(ROW, FRAME) if c.name == INV)
W_N = next(round(d.w * 1000) for d in INV_CELL.devices if d.name == "MN0")   # nm
STEP = Fraction(1, 1000)                                                      # nm


def netgen_widths():
    a = Fraction(W_N)
    hi, lo = a * (2 + W_TOL) / (2 - W_TOL), a * (2 - W_TOL) / (2 + W_TOL)
    past_hi, in_hi = math.floor(hi / STEP) * STEP + STEP, math.ceil(hi / STEP) * STEP - STEP
    past_lo, in_lo = math.ceil(lo / STEP) * STEP - STEP, math.floor(lo / STEP) * STEP + STEP
    return {"past_hi": past_hi, "in_hi": in_hi, "past_lo": past_lo, "in_lo": in_lo,
            "equal": a}


NETGEN_W = netgen_widths()
NETGEN_LIMIT = (f"{float(W_TOL) * 100:g} % as 2 abs(a-b)/(a+b) (kit netgen setup: "
                f"tolerance {{w {W_TOL_TEXT}}}); MN0 W {um(W_N)} um")


def w_text(w_nm):
    """W (nm, a Fraction on STEP) in um, as written in the CDL (with its unit u)."""
    return f"{float(w_nm) / 1000:.6f}".rstrip("0").rstrip(".")


def with_width(cdl_text, w):
    line = re.compile(r"^(MN0 .*\bw=)\S+", re.M)
    assert line.search(cdl_text)
    return line.sub(lambda m: m[1] + w, cdl_text, count=1)


@pytest.fixture(scope="module")
def lvs_context(drawn):
    """inv_x1 between taps (as the build's LVS sees it) and its CDL."""
    cdl = drawn["dir"] / f"{INV_CTX}.cdl"
    cdl.write_text(context.lvs_cdl(drawn["inv"], INV_CTX))
    return drawn["gds"], cdl


@pytest.fixture(scope="module")
def netgen_results(lvs_context, tmp_path_factory):
    gds, cdl = lvs_context
    tmp = tmp_path_factory.mktemp("netgen")
    spice = extract(gds, INV_CTX, tmp / "x", "lvs")
    # the layout's W, as Magic extracts it, is the W the cases are computed from
    ws = re.findall(r"^X\S*\s+(?:\S+\s+){4}sg13_hv_nmos\b.*?\bw=(\S+)u\b", spice.read_text(), re.M)
    assert [Fraction(w) * 1000 for w in ws] == [W_N], ws
    out = {}
    for tag, w in NETGEN_W.items():
        ref = tmp / f"{tag}.cdl"
        ref.write_text(with_width(cdl.read_text(), w_text(w) + "u"))
        out[tag] = netgen_lvs(spice, INV_CTX + "_flat", ref, INV_CTX, tmp / tag)
    return out


@pytest.mark.parametrize("tag,expect", [
    gate("netgen LVS W", NETGEN_LIMIT, f"schematic W {w_text(NETGEN_W[t])} um", exp, t,
         kit=True)
    for t, exp in (("past_hi", "fail"), ("in_hi", "pass"), ("past_lo", "fail"),
                   ("in_lo", "pass"), ("equal", "pass"))])
def test_netgen_width_tolerance(netgen_results, tag, expect):
    res = netgen_results[tag]
    if expect == "fail":
        assert res["property_errors"] and not res["match"], res
    else:
        assert res["match"] and not res["property_errors"], res


# The kit's KLayout LVS (sg13g2.lvs) sets no tolerance on MOS parameters (its only
# EqualDeviceParameters are for inductors and diodes): W is compared exactly, and one
# grid step off must fail.
KIT_W = {"plus": W_N + G, "minus": W_N - G, "equal": W_N}
KIT_LIMIT = f"exact (kit sg13g2.lvs: no MOS tolerance); MN0 W {um(W_N)} um"


@pytest.fixture(scope="module")
def kit_lvs_results(lvs_context, tmp_path_factory):
    gds, cdl = lvs_context
    tmp = tmp_path_factory.mktemp("kit_lvs")
    jobs = []
    for tag, w in KIT_W.items():
        ref = tmp / f"{tag}.cdl"
        ref.write_text(with_width(cdl.read_text(), um(w) + "u"))
        jobs.append((str(gds), str(ref), INV_CTX, str(tmp / tag)))
    return dict(zip(KIT_W, run_lvs_many(jobs, cores.jobs())))


@pytest.mark.parametrize("tag,expect", [
    gate("kit LVS W", KIT_LIMIT, f"schematic W {um(w)} um", "pass" if t == "equal" else "fail",
         t, kit=True) for t, w in KIT_W.items()])
def test_kit_lvs_width_exact(kit_lvs_results, tag, expect):
    res = kit_lvs_results[tag]
    assert res["match"] is (expect == "pass"), res



# -- 5b. LVS: device length against the schematic's (the same two tools, the same rules) ------
L_TOL_TEXT = netgen_tolerance(Path(SETUP).read_text(), "sg13_hv_nmos", "l")
L_TOL = Fraction(L_TOL_TEXT)
L_N = next(round(d.l * 1000) for d in INV_CELL.devices if d.name == "MN0")   # nm


def netgen_lengths():
    a = Fraction(L_N)
    hi, lo = a * (2 + L_TOL) / (2 - L_TOL), a * (2 - L_TOL) / (2 + L_TOL)
    return {"past_hi": math.floor(hi / STEP) * STEP + STEP, "in_hi": math.ceil(hi / STEP) * STEP - STEP,
            "past_lo": math.ceil(lo / STEP) * STEP - STEP, "in_lo": math.floor(lo / STEP) * STEP + STEP,
            "equal": a}


NETGEN_L = netgen_lengths()
NETGEN_L_LIMIT = (f"{float(L_TOL) * 100:g} % as 2 abs(a-b)/(a+b) (kit netgen setup: "
                  f"tolerance {{l {L_TOL_TEXT}}}); MN0 L {um(L_N)} um")


def with_length(cdl_text, l):
    line = re.compile(r"^(MN0 .*\bl=)\S+", re.M)
    assert line.search(cdl_text)
    return line.sub(lambda m: m[1] + l, cdl_text, count=1)


@pytest.fixture(scope="module")
def netgen_length_results(lvs_context, tmp_path_factory):
    gds, cdl = lvs_context
    tmp = tmp_path_factory.mktemp("netgen_l")
    spice = extract(gds, INV_CTX, tmp / "x", "lvs")
    ls = re.findall(r"^X\S*\s+(?:\S+\s+){4}sg13_hv_nmos\b.*?\bl=(\S+)u\b", spice.read_text(), re.M)
    assert [Fraction(l) * 1000 for l in ls] == [L_N], ls
    out = {}
    for tag, l in NETGEN_L.items():
        ref = tmp / f"{tag}.cdl"
        ref.write_text(with_length(cdl.read_text(), w_text(l) + "u"))
        out[tag] = netgen_lvs(spice, INV_CTX + "_flat", ref, INV_CTX, tmp / tag)
    return out


@pytest.mark.parametrize("tag,expect", [
    gate("netgen LVS L", NETGEN_L_LIMIT, f"schematic L {w_text(NETGEN_L[t])} um", exp, t,
         kit=True)
    for t, exp in (("past_hi", "fail"), ("in_hi", "pass"), ("past_lo", "fail"),
                   ("in_lo", "pass"), ("equal", "pass"))])
def test_netgen_length_tolerance(netgen_length_results, tag, expect):
    res = netgen_length_results[tag]
    if expect == "fail":
        assert res["property_errors"] and not res["match"], res
    else:
        assert res["match"] and not res["property_errors"], res


# The kit's KLayout LVS compares L exactly too: one grid step off either way must fail.
KIT_L = {"plus": L_N + G, "minus": L_N - G, "equal": L_N}
KIT_L_LIMIT = f"exact (kit sg13g2.lvs: no MOS tolerance); MN0 L {um(L_N)} um"


@pytest.fixture(scope="module")
def kit_lvs_length_results(lvs_context, tmp_path_factory):
    gds, cdl = lvs_context
    tmp = tmp_path_factory.mktemp("kit_lvs_l")
    jobs = []
    for tag, l in KIT_L.items():
        ref = tmp / f"{tag}.cdl"
        ref.write_text(with_length(cdl.read_text(), um(l) + "u"))
        jobs.append((str(gds), str(ref), INV_CTX, str(tmp / tag)))
    return dict(zip(KIT_L, run_lvs_many(jobs, cores.jobs())))


@pytest.mark.parametrize("tag,expect", [
    gate("kit LVS L", KIT_L_LIMIT, f"schematic L {um(l)} um", "pass" if t == "equal" else "fail",
         t, kit=True) for t, l in KIT_L.items()])
def test_kit_lvs_length_exact(kit_lvs_length_results, tag, expect):
    res = kit_lvs_length_results[tag]
    assert res["match"] is (expect == "pass"), res
