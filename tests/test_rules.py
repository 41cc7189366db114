"""Rules come from the kit at run time: raising one in a copy of the kit's JSON moves the
generated geometry by exactly that much, and a template the rules cannot meet is refused."""
import copy
import json

import pytest

from shtick.errors import ShtickError
from shtick.netlist.cdl import parse_cdl
from shtick.plan.plan import plan_cell
from shtick.tech.frame import load_frame
from shtick.tech.rules import kit_dir, load_rules, read_deck_rules, read_json_rules
from shtick.tech.template import load_template

DECKS = kit_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def test_values_are_the_kits():
    r = load_rules()
    js = read_json_rules(DECKS / "sg13g2_tech_default.json")
    deck = read_deck_rules(DECKS / "sg13g2_maximal.drc")
    assert r["M1_b"] == js["M1_b"]
    # DigiBnd relaxations exist only in the maximal deck, written in its descriptions
    assert "NW_c1_dig" not in js and r["NW_c1_dig"] == deck["NW_c1_dig"]
    assert r.layer("Activ") == (1, 0) and r.layer("Metal1.pin") == (8, 2)


def _min_cont_to_gate(plan):
    conts = [s for s in plan["shapes"] if s[0] == "Cont"]
    gates = [s for s in plan["shapes"] if s[0] == "GatPoly"]
    acts = [s for s in plan["shapes"] if s[0] == "Activ"]
    def inside(c, a):
        return a[1] <= c[1] and c[3] <= a[3] and a[2] <= c[2] and c[4] <= a[4]
    best = None
    for c in conts:
        if not any(inside(c, a) for a in acts):
            continue        # contacts on poly are not Cnt.f's business
        for g in gates:
            if c[2] < g[4] and g[2] < c[4]:        # overlapping in y: horizontal spacing
                d = max(g[1] - c[3], c[1] - g[3])
                best = d if best is None else min(best, d)
    return best


@pytest.mark.parametrize("rule", ["Cnt_f"])
def test_raised_rule_grows_geometry(tmp_path, rule):
    js = json.loads((DECKS / "sg13g2_tech_default.json").read_text())
    raised = copy.deepcopy(js)
    raised["drc_rules"][rule] = round(js["drc_rules"][rule] + 0.05, 3)
    path = tmp_path / "raised.json"
    path.write_text(json.dumps(raised))
    cell = [c for c in parse_cdl("cells/row.cdl") if c.name == "inv_x4"][0]
    base = plan_cell(cell, load_frame())
    grown = plan_cell(cell, load_frame(rules=load_rules(json_path=path)))
    assert _min_cont_to_gate(base) == round(js["drc_rules"][rule] * 1000)
    assert _min_cont_to_gate(grown) == round(raised["drc_rules"][rule] * 1000)
    assert grown["width_nm"] > base["width_nm"]


def test_raised_metal_spacing_moves_activ(tmp_path):
    js = json.loads((DECKS / "sg13g2_tech_default.json").read_text())
    js["drc_rules"]["M1_b"] = round(js["drc_rules"]["M1_b"] + 0.02, 3)
    path = tmp_path / "raised.json"
    path.write_text(json.dumps(js))
    base, grown = load_frame(), load_frame(rules=load_rules(json_path=path))
    assert grown.n_top == base.n_top - 20 and grown.p_bot == base.p_bot + 20


def test_template_the_rules_cannot_meet():
    t = load_template()
    t["channel"]["tracks"] = [1, 2, 3, 4]     # no room for NMOS Activ below the channel
    with pytest.raises(ShtickError) as e:
        load_frame(template=t)
    assert "rule" in str(e.value) and "sg13g2_hv.toml" in str(e.value)
