"""The row frame: every coordinate of the row that does not depend on the cell.

Derived here, once, from the kit's rules (shtick.tech.rules) and our template. All
lengths are integer nanometres on the kit's manufacturing grid. A template choice that the
rules cannot meet raises ShtickError naming the rule.
"""
import math
from dataclasses import dataclass

from shtick.errors import ShtickError
from shtick.tech.rules import load_rules, load_tech_lef
from shtick.tech.template import load_template


def nm(um):
    return int(round(um * 1000))


@dataclass
class Frame:
    rules: object
    template: dict
    grid: int
    m1_pitch: int
    m2_pitch: int
    height: int
    site: int
    rail_half: int
    tracks: list        # channel track indices
    track_y: dict       # track index -> y
    line_w: int         # width of every channel line (fits a Via1 landing)
    stub_w: int         # width of a vertical Metal1 stub over contacts
    n_bot: int
    n_top: int
    p_bot: int
    p_top: int
    nwell_y: int
    psd_y: int
    edge: int           # Activ clearance to the cell's left/right edge
    vss_keep: dict      # rail-edge budget: layer -> what every cell keeps from its VSS edge
    vdd_keep: dict      # layer -> what every cell keeps from its VDD edge
    vdd_cover: dict     # layer -> depth to which every cell covers its whole VDD edge
    l: int              # drawn gate length of every device (a column's shortest)
    l_max: int          # longest drawn gate a device may take (a weak keeper)
    r: dict             # rule values in nm

    def snap_up(self, v):
        return -(-v // self.grid) * self.grid

    def snap_down(self, v):
        return (v // self.grid) * self.grid

    @property
    def wn_max(self):
        return self.n_top - self.n_bot

    @property
    def wp_max(self):
        return self.p_top - self.p_bot


def _need(ok, problem, rule):
    if not ok:
        raise ShtickError(f"template cannot meet the kit rule: {problem}", rule=rule,
                          path="tech/sg13g2_hv.toml")


def load_frame(rules=None, template=None, tech_lef=None):
    rules = rules or load_rules()
    t = template or load_template()
    lef = tech_lef or load_tech_lef()
    r = {k: nm(v) for k, v in rules.values.items()}
    grid = nm(lef["grid"])
    p1 = nm(lef["layers"]["Metal1"]["pitch"])
    p2 = nm(lef["layers"]["Metal2"]["pitch"])
    row = t["row"]
    height = row["height_tracks"] * p1
    site = row["site_m2_pitches"] * p2
    rail_half = nm(row["rail_width_tracks"] * lef["layers"]["Metal1"]["pitch"] / 2)
    snap_up = lambda v: -(-v // grid) * grid
    snap_down = lambda v: (v // grid) * grid

    tracks = list(t["channel"]["tracks"])
    _need(tracks == sorted(tracks) and 0 < tracks[0] and tracks[-1] < row["height_tracks"],
          "channel tracks must rise strictly inside the row", "template")
    track_y = {k: k * p1 for k in tracks}
    line_w = snap_up(max(r["M1_a"], r["V1_a"] + 2 * r["V1_c"]))
    stub_w = max(r["M1_a"], r["Cnt_a"])
    _need(p1 - line_w >= r["M1_b"], f"channel line {line_w} nm on pitch {p1} nm", "M1.b")
    _need(2 * rail_half >= r["M1_a"], "rail narrower than Metal1 width", "M1.a")

    # NMOS Activ: its contacts' Metal1 keeps M1.b from the VSS rail and from the lowest
    # channel line; a contact on GatPoly in the channel keeps Cnt.e from Activ.
    n_bot = snap_up(max(rail_half + r["M1_b"] - r["Cnt_c"] + r["M1_c1"], r["TGO_a"],
                        (r["Act_b"] + 1) // 2, (r["Gat_b"] + 1) // 2 + r["Gat_c"]))
    y0, y1 = track_y[tracks[0]], track_y[tracks[-1]]
    n_top = snap_down(min(y0 - line_w // 2 - r["M1_b"] + r["Cnt_c"] - r["M1_c1"],
                          y0 - r["Cnt_a"] // 2 - r["Cnt_e"]))
    p_bot = snap_up(max(y1 + line_w // 2 + r["M1_b"] - r["Cnt_c"] + r["M1_c1"],
                        y1 + r["Cnt_a"] // 2 + r["Cnt_e"]))
    # PMOS Activ top: NWell (to the row edge) encloses it, pSD encloses its gates, TGO covers.
    top_clear = max(rail_half + r["M1_b"] - r["Cnt_c"] + r["M1_c1"], r["NW_c1_dig"] if row["digibnd"]
                    else r["NW_c1"], r["pSD_i1"], r["TGO_a"], r["TGO_c"])
    p_top = snap_down(height - top_clear)
    # Gate poly endcaps of the flipped neighbour row must keep Gat.b.
    _need(n_bot - r["Gat_c"] >= (r["Gat_b"] + 1) // 2, "poly endcap reaches the VSS edge", "Gat.b")
    _need(height - p_top - r["Gat_c"] >= (r["Gat_b"] + 1) // 2, "poly endcap reaches the VDD edge", "Gat.b")
    # Poly in the channel (contact landing) keeps Gat.d from Activ.
    poly_half = r["Cnt_a"] // 2 + r["Cnt_d"]
    _need(y0 - poly_half - n_top >= r["Gat_d"], "channel poly too close to NMOS Activ", "Gat.d")
    _need(p_bot - (y1 + poly_half) >= r["Gat_d"], "channel poly too close to PMOS Activ", "Gat.d")

    nw_c = r["NW_c1_dig"] if row["digibnd"] else r["NW_c1"]
    nw_d = r["NW_d1_dig"] if row["digibnd"] else r["NW_d1"]
    lo, hi = n_top + nw_d, p_bot - nw_c
    _need(lo <= hi, f"NWell edge has no room between Activ ({n_top}..{p_bot} nm)", "NW.c1/NW.d1")
    nwell_y = snap_down((lo + hi) // 2)
    lo = n_top + max(r["pSD_j1"], r["pSD_d"])
    hi = p_bot - max(r["pSD_i1"], r["pSD_c"])
    _need(lo <= hi, "pSD edge has no room between the NMOS and PMOS gates", "pSD.i1/pSD.j1")
    psd_y = snap_down((lo + hi) // 2)

    edge = snap_up(max(r["TGO_a"], r["pSD_c"], nw_c, (r["Act_b"] + 1) // 2))
    vss_keep, vdd_keep, vdd_cover = rail_budget(r, snap_up, n_bot, nw_d)
    _need(n_bot >= max(vss_keep["nfet_gate"], vss_keep["n_activ"], vss_keep["Activ"]),
          f"NMOS Activ {n_bot} nm from the VSS edge, inside its share", "pSD.j1/pSD.d/Act.b")
    _need(n_bot - r["Gat_c"] >= vss_keep["GatPoly"], "poly endcap inside its share of the VSS edge",
          "Gat.b")
    _need(nwell_y >= vss_keep["NWell"] and psd_y >= vss_keep["pSD"],
          "NWell or pSD inside its share of the VSS edge", "NW.b/pSD.b")
    _need(height - p_top >= vdd_keep["Activ"] and height - p_top - r["Gat_c"] >= vdd_keep["GatPoly"],
          "PMOS Activ or poly endcap inside its share of the VDD edge", "Act.b/Gat.b")
    _need(height - psd_y >= vdd_cover["pSD"] and height - nwell_y >= vdd_cover["NWell"],
          "pSD or NWell at the VDD edge narrower than its minimum width", "pSD.a/NW.a")

    l = nm(t["devices"]["l"])
    _need(l >= max(r["Gat_a3"], r["Gat_a4"]), f"device length {l} nm", "Gat.a3/Gat.a4")
    l_max = nm(t["devices"].get("l_max", t["devices"]["l"]))
    _need(l_max >= l and l_max % grid == 0, f"longest device length {l_max} nm (devices.l_max) "
          f"below devices.l or off the grid", "template")
    _need(n_top - n_bot >= r["Act_a"] and p_top - p_bot >= r["Act_a"], "no room for Activ", "Act.a")
    return Frame(rules, t, grid, p1, p2, height, site, rail_half, tracks, track_y, line_w,
                 stub_w, n_bot, n_top, p_bot, p_top, nwell_y, psd_y, edge, vss_keep, vdd_keep,
                 vdd_cover, l, l_max, r)


def rail_budget(r, snap_up, n_bot, nw_d):
    """The rail-edge budget: (vss_keep, vdd_keep, vdd_cover), in nm.

    Rows flipped to share a rail put any cell across that edge from any other, at any site
    offset: a tap's substrate tie across the VSS edge from a logic cell's NFET gates, two taps
    corner to corner. Every kit rule between shapes on the two sides is split into two shares,
    one kept by each cell from its own edge, so two cells meet clean whichever they are:

    - at the VSS edge every layer keeps away. pSD keeps half of pSD.b (the pSD of a cell
      across, a tap's, keeps the other half), and whatever pSD.j1 (to an NFET gate) and pSD.d
      (to N+ Activ) leave beyond the NMOS Activ, which starts n_bot from the edge; NFET gates
      and N+ Activ keep the rest of those rules; NWell keeps half of NW.b and what NW.d1
      leaves beyond the N+ Activ; Activ and GatPoly half of Act.b and Gat.b.
    - at the VDD edge pSD and NWell reach the edge over the cell's whole width, at least their
      minimum width deep (pSD.a, NW.a: a strip alone at the top row is legal), and merge with
      the cell's across; N+ Activ (a well tie) keeps pSD.d1 beyond that pSD; Activ and GatPoly
      keep half of Act.b and Gat.b.
    """
    half = lambda v: snap_up((v + 1) // 2)
    psd = snap_up(max(half(r["pSD_b"]), r["pSD_j1"] - n_bot, r["pSD_d"] - n_bot))
    n_activ = max(r["pSD_d"] - psd, half(r["Act_b"]))
    vss_keep = {"pSD": psd,
                "nfet_gate": max(r["pSD_j1"] - psd, half(r["Gat_b1"])),
                "n_activ": n_activ,
                "NWell": snap_up(max(half(r["NW_b"]), nw_d - n_activ)),
                "Activ": half(r["Act_b"]),
                "GatPoly": half(r["Gat_b"])}
    vdd_cover = {"pSD": snap_up(r["pSD_a"]), "NWell": snap_up(r["NW_a"])}
    vdd_keep = {"n_activ": vdd_cover["pSD"] + r["pSD_d1"],
                "Activ": half(r["Act_b"]),
                "GatPoly": half(r["Gat_b"])}
    return vss_keep, vdd_keep, vdd_cover
