"""The 2/3 divider cell (tspc_div23, cells/divider.cdl) read at switch level from its
transistors (shtick.views.fsm): one clock (CLK, rising edge), two state bits, and a
next-state function that agrees with the cell's description (written here from the
comment in cells/divider.cdl, not from the classifier):

    A' = !A & !(P & C),  C' = MODIN & A,  CLKOUT = A,  MODOUT = C

on every state the cell reaches and every (P, MODIN). A copy whose MODOUT stage reads
P where it should read MODIN is caught. The Liberty and Verilog views are written from
these functions."""
import itertools
import re
from pathlib import Path

import pytest

from shtick.netlist.cdl import parse_cdl
from shtick.views.fsm import StateMachine

ROOT = Path(__file__).resolve().parents[1]
DIV23 = ROOT / "cells" / "divider.cdl"


def spec(a, c, p, modin):
    """(A', C') of the description."""
    return (int(not a and not (p and c)), int(modin and a))


def mismatches(cell):
    m = StateMachine(cell)
    assert (m.clock, m.edge) == ("CLK", "rise")
    assert sorted(m.inputs) == ["MODIN", "P"] and len(m.bits) == 2
    bad = []
    for code in m.states:
        a, c = m.output("CLKOUT", code), m.output("MODOUT", code)
        for p, modin in itertools.product((0, 1), repeat=2):
            nxt = m.step({"P": p, "MODIN": modin}, code)
            got = (m.output("CLKOUT", nxt), m.output("MODOUT", nxt))
            if got != spec(a, c, p, modin):
                bad.append(((a, c), (p, modin), got))
    return bad


def test_div23_state_machine_matches_its_description():
    cell = next(c for c in parse_cdl(DIV23) if c.name == "tspc_div23")
    try:
        caught = mismatches(cell)
    except ValueError as e:      # no longer a clocked state machine at all
        caught = [str(e)]
    assert caught == []


@pytest.mark.damage(16, "2/3 cell whose MODOUT stage reads P instead of MODIN",
                    "switch-level state machine against the cell's description")
def test_a_cell_with_a_miswired_modout_stage_is_caught(tmp_path):
    cell = next(c for c in parse_cdl(DIV23) if c.name == "tspc_div23")
    text = cell.text
    # the NMOS of the MODOUT flip-flop's first stage reads P (the PMOS keeps MODIN,
    # the cell's only other MODIN device, so the pin stays used)
    bad, n = re.subn(r"^(MNC1 s1c )MODIN ", r"\1P ", text, flags=re.M)
    assert n == 1, "tspc_div23 changed shape; update this damage case"
    (tmp_path / "bad.cdl").write_text(bad)
    cell = next(c for c in parse_cdl(tmp_path / "bad.cdl") if c.name == "tspc_div23")
    try:
        caught = mismatches(cell)
    except ValueError as e:      # no longer a clocked state machine at all
        caught = [str(e)]
    assert caught
