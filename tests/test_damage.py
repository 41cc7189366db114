"""Damaged copies that no other test file holds (the specification, What CI checks on every
landing: "two inputs of an asymmetric cell swapped, or an inner node cut"): each must be
caught by the kit's LVS."""
import pytest

from shtick import cores
from shtick.build import plan_all, read_cells, verify_cells
from shtick.tech.frame import load_frame


def _verify(tmp_path, netlist, name, damage):
    frame = load_frame()
    cells = {c.name: c for c in read_cells(netlist, frame)}
    plans, _ = plan_all([cells[name]], frame)
    damage(plans[name])
    reports = {name: {}}
    verify_cells([cells[name]], plans, tmp_path, frame, reports, jobs=cores.jobs(), array=False)
    return reports[name]


@pytest.mark.kit
@pytest.mark.damage(3, "two inputs of an asymmetric cell swapped (g_aoi21: A1 and B)", "kit LVS")
def test_swapped_inputs_caught(tmp_path):
    def swap(plan):
        for label in plan["labels"]:
            if label["text"] in ("A1", "B"):
                label["text"] = "B" if label["text"] == "A1" else "A1"
    r = _verify(tmp_path, "tests/cases/generic.cdl", "g_aoi21", swap)
    assert r["lvs_match"] is False


@pytest.mark.kit
@pytest.mark.damage(4, "inner node cut (buf_x2: the Metal1 line of n1 removed)", "kit LVS")
def test_inner_node_cut_caught(tmp_path):
    def cut(plan):
        lines = [s for s in plan["shapes"] if s[0] == "Metal1" and s[5] == "n1"
                 and s[3] - s[1] > s[4] - s[2]]
        assert lines
        plan["shapes"] = [s for s in plan["shapes"] if s not in lines]
    r = _verify(tmp_path, "cells/row.cdl", "buf_x2", cut)
    assert r["lvs_match"] is False
