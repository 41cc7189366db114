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


def two_crossings(frame, plan, net):
    """A copy of the plan whose pin `net` crosses exactly the template's two Metal2 tracks
    (its window), and the x of those tracks and the pin's y."""
    p = copy.deepcopy(plan)
    pin = next(q for q in p["pins"] if q["net"] == net)
    y = frame.track_y[pin["track"]]
    line = line_of(p, net, y)
    w0, w1 = pin["window"]
    assert w1 - w0 == frame.m2_pitch == (frame.template["pins"]["min_m2_access"] - 1) * frame.m2_pitch
    lo, hi = w0 - frame.m2_pitch // 2, w1 + frame.m2_pitch // 2
    line[1], line[3] = max(line[1], lo), min(line[3], hi)
    pin["box"][0], pin["box"][2] = max(pin["box"][0], lo), min(pin["box"][2], hi)
    next(l for l in p["labels"] if l["text"] == net)["x"] = (w0 + w1) // 2
    return p, (w0, w1), y


def m2_pad(frame, x, y):
    """The Metal2 pad (x1, y1, x2, y2) of a Via1 landing at (x, y), from the kit's rules."""
    r = frame.r
    h, v = r["Mn_a"] // 2, r["V1_a"] // 2 + r["M2_c1"]
    return x - h, y - v, x + h, y + v


def access_fault(tmp_path, domino, tag, boxes):
    frame, cell, plan = domino
    p, (w0, w1), y = two_crossings(frame, plan, "Y")
    for b in boxes(frame, w0, y):
        p["shapes"].append(["Metal2", *b, ""])
    res = deck_of(tmp_path, frame, cell, p, tag)
    return [v for v in res["under_accessed"] if v["pin"] == "Y"]


def test_pin_on_exactly_its_access_points_is_clean(tmp_path, domino):
    assert access_fault(tmp_path, domino, "exact", lambda f, x, y: []) == []


@pytest.mark.parametrize("gap_steps, fails", [
    pytest.param(0, False, marks=pytest.mark.gate("deck under_accessed: Metal2 pad", ">= Mn.b from other Metal2", "Mn.b", "pass")),
    pytest.param(-1, True, marks=pytest.mark.gate("deck under_accessed: Metal2 pad", ">= Mn.b from other Metal2", "Mn.b - 1 grid step", "fail")),
])
def test_foreign_metal2_beside_an_access_pad(tmp_path, domino, gap_steps, fails):
    """Another net's Metal2 beside one of the pin's two Via1 landings (the left one): at the kit's Metal2
    spacing the landing counts, one grid step nearer it does not (the other landing, clear,
    still counts: one item of two fails)."""
    def boxes(f, x, y):
        x1, y1, x2, y2 = m2_pad(f, x, y)
        gap = f.r["Mn_b"] + gap_steps * f.grid
        return [(x1 - gap - f.r["Mn_a"], y1, x1 - gap, y2)]    # on the side away from the other
    bad = access_fault(tmp_path, domino, f"beside{gap_steps}", boxes)
    assert (bad == [{"pin": "Y", "access_points": 1, "required": 2}]) == fails, bad


@pytest.mark.parametrize("sides, fails", [
    pytest.param(("up",), False, marks=pytest.mark.gate("deck under_accessed: way out", "track free up or down", "closed above only", "pass")),
    pytest.param(("down",), False, marks=pytest.mark.gate("deck under_accessed: way out", "track free up or down", "closed below only", "pass")),
    pytest.param(("up", "down"), True, marks=pytest.mark.gate("deck under_accessed: way out", "track free up or down", "closed both ways", "fail")),
])
def test_access_track_needs_a_way_out(tmp_path, domino, sides, fails):
    """Another net's Metal2 on the landing's own track, clear of its pad by the spacing: the
    landing counts while the track is free up to one of the cell's edges, and not when it is
    closed above and below."""
    def boxes(f, x, y):
        x1, y1, x2, y2 = m2_pad(f, x, y)
        s, w = f.r["Mn_b"], f.r["Mn_d"] * 1000 // f.r["Mn_a"] + f.grid
        out = []
        if "up" in sides:
            out.append((x1, y2 + s, x2, y2 + s + w))
        if "down" in sides:
            out.append((x1, y1 - s - w, x2, y1 - s))
        return out
    bad = access_fault(tmp_path, domino, "way" + "".join(sides), boxes)
    assert (bad == [{"pin": "Y", "access_points": 1, "required": 2}]) == fails, bad
