"""The 2/3 divider cell (cells/div23.cdl, no layout yet) read at switch level from its
transistors (shtick.views.fsm): one clock (CLK, rising edge), three state bits, and a
next-state function that agrees with the cell's description (written here from the
comment of cells/div23.cdl, not from the classifier):

    A' = !A & !B,  B' = P & MODIN & A,  C' = MODIN & A,  CLKOUT = A,  MODOUT = C

on every state the cell reaches and every (P, MODIN). A copy whose MODOUT stage reads
P where it should read MODIN is caught. This is the step before its Liberty and Verilog
views (they would be written from these functions)."""
import itertools
import re
from pathlib import Path

import pytest

from shtick.netlist.cdl import parse_cdl
from shtick.views.fsm import StateMachine

ROOT = Path(__file__).resolve().parents[1]
DIV23 = ROOT / "cells" / "div23.cdl"


def spec(a, b, c, p, modin):
    return (int(not a and not b), int(p and modin and a), int(modin and a))


def mismatches(cell):
    m = StateMachine(cell)
    assert (m.clock, m.edge) == ("CLK", "rise")
    assert sorted(m.inputs) == ["MODIN", "P"] and len(m.bits) == 3
    bad = []
    for code in m.states:
        outs = {o: m.output(o, code) for o in m.outputs}
        a, c = outs["CLKOUT"], outs["MODOUT"]
        # B is the state bit that is neither output's
        (kb,) = [k for k, b in enumerate(m.bits)
                 if all(m.functions[o].split("_", 1)[1] != b for o in m.outputs)]
        b = code[kb] if m.functions["CLKOUT"].startswith("IQ_") else 1 - code[kb]
        for p, modin in itertools.product((0, 1), repeat=2):
            nxt = m.step({"P": p, "MODIN": modin}, code)
            got = (m.output("CLKOUT", nxt),
                   nxt[kb] if m.functions["CLKOUT"].startswith("IQ_") else 1 - nxt[kb],
                   m.output("MODOUT", nxt))
            if got != spec(a, b, c, p, modin):
                bad.append(((a, b, c), (p, modin), got))
    return bad


def test_div23_state_machine_matches_its_description():
    cell = next(c for c in parse_cdl(DIV23) if c.name == "tspc_div23")
    assert mismatches(cell) == []


@pytest.mark.damage(16, "2/3 cell whose MODOUT stage reads P instead of MODIN",
                    "switch-level state machine against the cell's description")
def test_a_cell_with_a_miswired_modout_stage_is_caught(tmp_path):
    text = DIV23.read_text()
    bad, n = re.subn(r"^(MPC1 xc )MODIN ", r"\1P ", text, flags=re.M)
    bad, m = re.subn(r"^(MNC1 s1c )MODIN ", r"\1P ", bad, flags=re.M)
    assert n == m == 1, "div23.cdl changed shape; update this damage case"
    (tmp_path / "bad.cdl").write_text(bad)
    cell = next(c for c in parse_cdl(tmp_path / "bad.cdl") if c.name == "tspc_div23")
    assert mismatches(cell)
