"""Damaged schematics that LVS alone must fail (the specification, What CI checks on every
landing: "Damaged copies that LVS alone must fail: one device's W or L just past the LVS
setup's tolerance; two ports swapped in the schematic's .SUBCKT line").

For one cell of every kind (static, domino, flip-flop, divider, FCR switch), built by the
session's library or corpus build (DRC clean, our deck clean, LVS matched), a copy of the
schematic LVS compares it with is damaged by a patch: two inputs swapped in its .SUBCKT
line, an input swapped with an output, the power pin swapped with ground, one device's W
and L one grid step off (the kit's KLayout LVS compares them exactly) and just past
netgen's tolerance (read from the kit's setup file). The layout is untouched: its DRC and
our deck stay clean (asserted from the build), and each damaged copy must fail the kit's
LVS and Magic + netgen. The undamaged schematic matches in both.

The port order is held because the build's LVS schematic wraps the cell: the context's
ports are the cell's interface (the order its CDL states) and the wrapper instantiates the
cell by position (shtick.verify.context.lvs_cdl)."""
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import pytest

from shtick import cores
from shtick.extract.magic import extract
from shtick.extract.netgen import SETUP, netgen_lvs
from shtick.tech.frame import load_frame
from shtick.verify.kit_lvs import run_lvs

FRAME = load_frame()
G = FRAME.grid
# kind -> (cell, two inputs to swap, an input and an output to swap, source build)
KINDS = {
    "static": ("c_nand2_x1", ("A", "B"), ("A", "Y"), "corpus"),
    "domino": ("n_and2", ("A", "B"), ("A", "Y"), "library"),
    "flip-flop": ("tspc_dff", ("D", "CLK"), ("D", "Q"), "library"),
    "divider": ("tspc_div23", ("CLK", "P"), ("P", "CLKOUT"), "library"),
    "FCR switch": ("fcr", ("NN", "CLKB"), ("NP", "CLKB"), "library"),
}


def setup_tolerance(model, prop):
    """netgen's `tolerance {prop value}` for `model` in the kit's setup file."""
    text = Path(SETUP).read_text()
    vals = set()
    for block in re.split(r"\n\s*set devices \{\}\s*\n", text)[1:]:
        if model in re.findall(r"lappend devices (\S+)", block):
            for m in re.finditer(r"tolerance((?:\s+\{\S+\s+[^}]+\})+)", block):
                vals |= {v for k, v in re.findall(r"\{(\S+)\s+([^}\s]+)\}", m[1]) if k == prop}
    assert len(vals) == 1, (model, prop, vals)
    return Fraction(vals.pop())


def swap_ports(text, a, b):
    """A copy of the LVS schematic whose cell's .SUBCKT line has ports a and b swapped (the
    wrapper, which states the interface, is left as it is)."""
    lines = text.splitlines()
    head = lines[0].split()
    assert head[0].upper() == ".SUBCKT" and a in head and b in head, head
    i, j = head.index(a), head.index(b)
    head[i], head[j] = head[j], head[i]
    return "\n".join([" ".join(head)] + lines[1:]) + "\n"


def first_device(text):
    """(line index, device line) of the cell's first device."""
    lines = text.splitlines()
    for k, l in enumerate(lines):
        if re.match(r"^M\S+\s", l):
            return k, l
    raise AssertionError("no device")


def with_param(text, prop, nm):
    k, line = first_device(text)
    lines = text.splitlines()
    value = f"{float(nm) / 1000:.6f}".rstrip("0").rstrip(".")
    lines[k] = re.sub(rf"\b{prop}=\S+", f"{prop}={value}u", line)
    assert lines[k] != line, line
    return "\n".join(lines) + "\n"


def drawn(text, prop):
    _k, line = first_device(text)
    v = re.search(rf"\b{prop}=(\S+?)u\b", line)[1]
    return Fraction(v) * 1000


def netgen_past(a, tol, side):
    """Just past netgen's bound on one side: 2|a-b|/(a+b) > tol, 1 pm past it."""
    step = Fraction(1, 1000)
    if side == "hi":
        return math.floor(a * (2 + tol) / (2 - tol) / step) * step + step
    return math.ceil(a * (2 - tol) / (2 + tol) / step) * step - step


@pytest.fixture(scope="module")
def cases(clean_library, corpus, tmp_path_factory):
    """Every kind's damaged copies, run through the kit's LVS and Magic + netgen."""
    tmp = tmp_path_factory.mktemp("lvs_alone")
    jobs, facts = [], {}
    for kind, (cell, ins, io, src) in KINDS.items():
        bdir = Path(clean_library) if src == "library" else Path(corpus)
        rep = json.loads((bdir / f"{cell}.report.json").read_text())
        facts[kind] = rep
        ctx = bdir / "work" / "ctx"
        text = (ctx / f"{cell}__ctx.cdl").read_text()
        assert text.splitlines()[0].split()[1] == cell, "the cell's own subckt comes first"
        w, l = drawn(text, "w"), drawn(text, "l")
        model = next(m for m in ("sg13_hv_nmos", "sg13_hv_pmos") if m in first_device(text)[1])
        w_tol, l_tol = setup_tolerance(model, "w"), setup_tolerance(model, "l")
        # each damaged copy, and the tools that must fail it: a port swap both; W or L one
        # grid step off the kit's LVS, which compares them exactly (netgen allows its setup's
        # tolerance); W or L just past that tolerance netgen, and the kit's LVS as well
        both, kit_only = ("kit", "netgen"), ("kit",)
        copies = {
            "as built": (text, both),
            "two inputs swapped": (swap_ports(text, *ins), both),
            "input swapped with output": (swap_ports(text, *io), both),
            "power swapped with ground": (swap_ports(text, "VDD", "VSS"), both),
            "W one grid step wider": (with_param(text, "w", w + G), kit_only),
            "L one grid step longer": (with_param(text, "l", l + G), kit_only),
            "W just past netgen's tolerance (wider)": (with_param(text, "w", netgen_past(w, w_tol, "hi")), both),
            "L just past netgen's tolerance (shorter)": (with_param(text, "l", netgen_past(l, l_tol, "lo")), both),
        }
        spice = extract(ctx / "verify.gds", f"{cell}__ctx", tmp / kind.replace(" ", "_") / "x", "lvs")
        for name, (t, tools) in copies.items():
            d = tmp / kind.replace(" ", "_") / re.sub(r"\W+", "_", name)
            d.mkdir(parents=True, exist_ok=True)
            (d / "ref.cdl").write_text(t)
            jobs.append((kind, cell, name, d, spice, tools))
    gds = {kind: (Path(clean_library) if KINDS[kind][3] == "library" else Path(corpus))
           / "work" / "ctx" / "verify.gds" for kind in KINDS}

    def run(job):
        kind, cell, name, d, spice, tools = job
        res = {}
        if "netgen" in tools:
            res["netgen"] = netgen_lvs(spice, f"{cell}__ctx_flat", d / "ref.cdl", f"{cell}__ctx",
                                       d / "netgen")["match"]
        if "kit" in tools:
            res["kit"] = run_lvs(gds[kind], d / "ref.cdl", f"{cell}__ctx", d / "kit")["match"]
        return (kind, name), res
    with ThreadPoolExecutor(cores.jobs()) as ex:
        results = dict(ex.map(run, jobs))
    return facts, results


DAMAGES = ["two inputs swapped", "input swapped with output", "power swapped with ground",
           "W one grid step wider", "L one grid step longer",
           "W just past netgen's tolerance (wider)", "L just past netgen's tolerance (shorter)"]


@pytest.mark.parametrize("kind", list(KINDS))
def test_the_cell_as_built_is_clean_and_matches(cases, kind):
    facts, results = cases
    rep = facts[kind]
    assert rep["drc_errors"] == {} and not rep["deck_errors"] and rep["lvs_match"], rep
    assert results[kind, "as built"] == {"netgen": True, "kit": True}


@pytest.mark.damage(29, "the LVS schematic of a static, domino, flip-flop, divider and FCR cell "
                        "damaged (ports swapped in its .SUBCKT line, one device's W or L off)",
                    "kit LVS and Magic + netgen, LVS alone")
@pytest.mark.parametrize("kind", list(KINDS))
@pytest.mark.parametrize("damage", DAMAGES)
def test_lvs_alone_catches_size_and_port_order(cases, kind, damage):
    """The layout is the clean build's (DRC 0, deck clean: the damage is in the schematic
    only); each tool that compares the damaged copy must fail it (a grid step of W or L is
    the kit's LVS's to catch: netgen allows its setup's tolerance, and its just-inside
    cases pass in tests/test_gates_layout.py)."""
    facts, results = cases
    rep = facts[kind]
    assert rep["drc_errors"] == {} and not rep["deck_errors"], rep
    res = results[kind, damage]
    assert res and not any(res.values()), (kind, damage, res)
