"""Damaged copies that no other test file holds (the specification, What CI checks on every
landing: "two inputs of an asymmetric cell swapped, or an inner node cut"): each must be
caught by the kit's LVS. The copies are verified with the session's others
(tests/damaged.py)."""
import pytest

import damaged


@damaged.case("g_aoi21: inputs A1 and B swapped")
def _swapped_inputs(frame, library_dir):
    cell, plan = damaged.fresh("tests/cases/generic.cdl", "g_aoi21", frame)
    for label in plan["labels"]:
        if label["text"] in ("A1", "B"):
            label["text"] = "B" if label["text"] == "A1" else "A1"
    return cell, plan, {}


@damaged.case("buf_x2: the Metal1 line of n1 removed")
def _inner_node_cut(frame, library_dir):
    cell, plan = damaged.built(library_dir, "cells/row.cdl", "buf_x2", frame)
    lines = [s for s in plan["shapes"] if s[0] == "Metal1" and s[5] == "n1"
             and s[3] - s[1] > s[4] - s[2]]
    assert lines
    plan["shapes"] = [s for s in plan["shapes"] if s not in lines]
    return cell, plan, {}


@pytest.mark.kit
@pytest.mark.damage(3, "two inputs of an asymmetric cell swapped (g_aoi21: A1 and B)", "kit LVS")
def test_swapped_inputs_caught(damaged_copies):
    assert damaged_copies["g_aoi21: inputs A1 and B swapped"]["lvs_match"] is False


@pytest.mark.kit
@pytest.mark.damage(4, "inner node cut (buf_x2: the Metal1 line of n1 removed)", "kit LVS")
def test_inner_node_cut_caught(damaged_copies):
    assert damaged_copies["buf_x2: the Metal1 line of n1 removed"]["lvs_match"] is False
