"""Rule values and layer numbers, read from the kit at run time.

No rule value is typed here. Sources, in the order they are merged:
  1. libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json  ({"drc_rules": {...}})
  2. rule_decks/sg13g2_maximal.drc: every `output("NW.c1.dig", "Min. ... = 0.31")` whose
     description ends in a value; the deck is the only source of rules such as the DigiBnd
     NWell relaxations. Where both give a "Min." value the larger (stricter) one is kept.
  3. libs.tech/klayout/tech/sg13g2.lyp: `<name>Activ.drawing</name><source>1/0</source>`.
Rule names use '_' where the kit writes '.', e.g. "M1_b", "NW_c1_dig".
"""
import json
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from shtick.errors import ShtickError
from shtick.tech import kit

_OUTPUT = re.compile(r'output\("([^"]+)",\s*"([^"]*?)=\s*([0-9]*\.?[0-9]+)\s*(?:um)?\s*"\)')


def kit_dir(pdk_root=None):
    """The kit's folder: checked by shtick.tech.kit, or under an explicit `pdk_root`."""
    if pdk_root is None:
        return kit.kit_dir()
    root = Path(pdk_root) / kit.KIT
    if not root.is_dir():
        raise ShtickError(f"kit '{kit.KIT}' not found: looked in {root}", rule="PDK")
    return root


class Rules:
    """Rule values (um) and layer numbers of the kit."""

    def __init__(self, values, layers, sources):
        self.values = values
        self.layers = layers
        self.sources = sources

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise ShtickError(f"the kit's rule decks hold no rule {name}", rule=name) from None

    def layer(self, name):
        """(layer, datatype) of 'Activ' (drawing) or 'Metal1.pin'."""
        key = name if "." in name else name + ".drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise ShtickError(f"the kit's layer table has no layer {key}") from None


def read_json_rules(path):
    data = json.loads(Path(path).read_text())
    return {k: float(v) for k, v in data["drc_rules"].items() if isinstance(v, (int, float))}


def read_deck_rules(path):
    """Values written into the maximal deck's rule descriptions."""
    out = {}
    for name, desc, value in _OUTPUT.findall(Path(path).read_text()):
        if desc.strip().startswith("Min."):
            out[name.replace(".", "_")] = float(value)
    return out


def read_lyp(path):
    layers = {}
    for props in ET.parse(path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source and "/" in source:
            ld = source.split("@")[0].strip().split("/")
            try:
                layers[name.strip()] = (int(ld[0]), int(ld[1]))
            except ValueError:
                continue
    return layers


def load_rules(pdk_root=None, json_path=None, deck_path=None, lyp_path=None):
    tech = kit_dir(pdk_root) / "libs.tech" / "klayout" / "tech"
    decks = tech / "drc" / "rule_decks"
    json_path = Path(json_path or decks / "sg13g2_tech_default.json")
    deck_path = Path(deck_path or decks / "sg13g2_maximal.drc")
    lyp_path = Path(lyp_path or tech / "sg13g2.lyp")
    values = read_deck_rules(deck_path)
    for k, v in read_json_rules(json_path).items():
        values[k] = max(v, values.get(k, v))
    return Rules(values, read_lyp(lyp_path), {"json": str(json_path), "deck": str(deck_path),
                                               "lyp": str(lyp_path)})


def read_tech_lef(path):
    """Routing pitches, preferred directions and the manufacturing grid of the tech LEF."""
    out = {"layers": {}}
    layer = None
    for raw in Path(path).read_text().splitlines():
        f = raw.replace(";", " ").split()
        if not f:
            continue
        if f[0] == "MANUFACTURINGGRID":
            out["grid"] = float(f[1])
        elif f[0] == "LAYER" and len(f) == 2:
            layer = out["layers"].setdefault(f[1], {})
        elif f[0] == "END":
            layer = None
        elif layer is not None and f[0] in ("PITCH", "WIDTH", "OFFSET") and len(f) == 2:
            layer[f[0].lower()] = float(f[1])
        elif layer is not None and f[0] == "DIRECTION":
            layer["direction"] = f[1]
    return out


def load_tech_lef(pdk_root=None, path=None):
    path = path or kit_dir(pdk_root) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    return read_tech_lef(path)
