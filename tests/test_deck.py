"""Our own deck: each check is clean on the built cells and catches its damage."""
import copy
import json

import pytest

from shtick.build import plan_all, read_cells
from shtick.draw.gds import draw
from shtick.tech.frame import load_frame
from shtick.verify.deck import run_deck

CASES = "tests/cases/generic.cdl"


@pytest.fixture(scope="module")
def domino():
    frame = load_frame()
    cell = next(c for c in read_cells(CASES, frame) if c.name == "g_domino_and2")
    plans, _ = plan_all([cell], frame)
    return frame, cell, plans[cell.name]


def deck_of(tmp_path, frame, cell, plan, tag):
    path = tmp_path / f"{tag}.plan.json"
    path.write_text(json.dumps(plan))
    gds = tmp_path / f"{tag}.gds"
    draw([path], gds, frame.rules, tmp_path)
    return run_deck(gds, cell, frame, tmp_path / tag)


def line_of(plan, net, track_y):
    return next(s for s in plan["shapes"] if s[0] == "Metal1" and s[5] == net
                and (s[2] + s[4]) // 2 == track_y)


def test_clean(tmp_path, domino):
    frame, cell, plan = domino
    assert all(v == [] for v in deck_of(tmp_path, frame, cell, plan, "clean").values())


@pytest.mark.damage(9, 'pin pushed half a track off grid', 'our deck (off_track)')
def test_pin_half_track_off_grid(tmp_path, domino):
    frame, cell, plan = domino
    p = copy.deepcopy(plan)
    half = frame.m1_pitch // 2
    pin = next(q for q in p["pins"] if q["net"] == "A")
    y = frame.track_y[pin["track"]]
    line = line_of(p, "A", y)
    for box in (pin["box"],):
        box[1] += half; box[3] += half
    line[2] += half; line[4] += half
    next(l for l in p["labels"] if l["text"] == "A")["y"] += half
    res = deck_of(tmp_path, frame, cell, p, "offtrack")
    assert any(v["pin"] == "A" for v in res["off_track"])


@pytest.mark.damage(10, 'dynamic node routed on Metal2', 'our deck (dynamic_on_metal2)')
def test_dynamic_node_on_metal2(tmp_path, domino):
    frame, cell, plan = domino
    p = copy.deepcopy(plan)
    r = frame.r
    m1 = next(s for s in p["shapes"] if s[0] == "Metal1" and s[5] == "dn")
    x, y = (m1[1] + m1[3]) // 2, (m1[2] + m1[4]) // 2
    h = r["V1_a"] // 2
    p["shapes"].append(["Via1", x - h, y - h, x + h, y + h, "dn"])
    p["shapes"].append(["Metal2", x - 150, y - 1000, x + 150, y + 1000, "dn"])
    res = deck_of(tmp_path, frame, cell, p, "dynm2")
    assert {v["layer"] for v in res["dynamic_on_metal2"]} == {"Metal2", "Via1"}


@pytest.mark.damage(11, 'pin with fewer Metal2 access points than the template', 'our deck (under_accessed)')
def test_pin_with_too_few_access_points(tmp_path, domino):
    frame, cell, plan = domino
    p = copy.deepcopy(plan)
    pin = next(q for q in p["pins"] if q["net"] == "Y")
    y = frame.track_y[pin["track"]]
    line = line_of(p, "Y", y)
    # cut the pin line back to one Metal2 crossing: keep only its left part
    x_keep = pin["window"][0] + frame.m2_pitch // 2
    line[3] = min(line[3], x_keep)
    pin["box"][2] = min(pin["box"][2], x_keep)
    lab = next(l for l in p["labels"] if l["text"] == "Y")
    lab["x"] = (pin["box"][0] + pin["box"][2]) // 2
    res = deck_of(tmp_path, frame, cell, p, "access")
    assert any(v["pin"] == "Y" and v["access_points"] < v["required"] for v in res["under_accessed"])


@pytest.mark.damage('11a', 'L-shaped gate', 'our deck (bent_gates)')
def test_bent_gate(tmp_path, domino):
    frame, cell, plan = domino
    p = copy.deepcopy(plan)
    act = next(s for s in p["shapes"] if s[0] == "Activ")
    gate = next(s for s in p["shapes"] if s[0] == "GatPoly" and s[1] > act[1] and s[3] < act[3])
    # an L: a poly arm over Activ sticking out of the gate sideways
    p["shapes"].append(["GatPoly", gate[3], act[2], gate[3] + 200, act[2] + 200, gate[5]])
    res = deck_of(tmp_path, frame, cell, p, "bent")
    assert res["bent_gates"]


@pytest.mark.damage('11b', 'dynamic node beside a foreign wire too long', 'our deck (dynamic_coupling)')
def test_dynamic_coupling(tmp_path, domino):
    frame, cell, plan = domino
    p = copy.deepcopy(plan)
    dn = next(s for s in p["shapes"] if s[0] == "Metal1" and s[5] == "dn"
              and s[3] - s[1] > s[4] - s[2])                     # dn's channel line
    run = round(frame.template["dynamic"]["coupling_max_run_um"] * 1000) + 2 * frame.m2_pitch
    gap, w = frame.r["M1_b"], frame.r["M1_a"]
    x0 = p["width_nm"] + frame.m2_pitch          # outside the cell, nothing else there
    # dn led out of the cell on Metal1 and run beside a foreign wire for too long
    p["shapes"].append(["Metal1", dn[3] - w, dn[2], x0 + run, dn[4], "dn"])
    p["shapes"].append(["Metal1", x0, dn[4] + gap, x0 + run, dn[4] + gap + w, ""])
    res = deck_of(tmp_path, frame, cell, p, "coupling")
    assert any(v["net"] == "dn" and v["run_um"] > v["max_um"] for v in res["dynamic_coupling"]), res
