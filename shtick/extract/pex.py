"""A cell's netlist with extracted parasitic capacitance, for characterisation in ngspice.

Our cells are tapless, so the cell is extracted between two taps (its LVS context) and the
flat context netlist is rewritten as `.subckt CELL <CDL pins>`: the taps add only VDD/VSS
wiring (and its capacitance), no devices. Magic's substrate node (`sub`) is the P substrate,
which the taps tie to the ground pin, so it becomes that pin.
"""
import json
import re
from pathlib import Path

from shtick.errors import ShtickError
from shtick.extract.lvs import context_paths
from shtick.extract.magic import extract
from shtick.netlist.cdl import parse_cdl_text

SUBSTRATE = "sub"
_SAFE = re.compile(r"[^A-Za-z0-9_]")


def _cards(spice):
    """Logical cards of Magic's netlist ('+' continuations joined), without comments."""
    cards = []
    for line in Path(spice).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def _farads(value):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)F?", value)
    if not m:
        raise ShtickError(f"cannot read capacitance {value!r} from Magic's netlist")
    return float(m.group(1)) * units.get(m.group(2).lower(), 1.0)


def pex_netlist(build_dir, cell, out_path, run_dir=None):
    """Write `out_path` (.subckt CELL with X devices and C parasitics) and CELL.pex.json
    beside it ({net: total capacitance in fF}); returns (out_path, caps)."""
    gds, top, cdl = context_paths(build_dir, cell)
    # the LVS schematic holds the cell's own subckt first, then the positional wrapper
    text = Path(cdl).read_text()
    end = re.search(r"^\.ENDS\b.*$", text, re.M | re.I)
    ref = parse_cdl_text(text[:end.end()] + "\n", path=str(cdl))[0]
    if not ref.devices:
        raise ShtickError("no devices: nothing to characterise", cell=cell)
    ground = [p for p, d in ref.directions.items() if d == "G"]
    power = [p for p, d in ref.directions.items() if d == "P"]
    if len(ground) != 1 or not power:
        raise ShtickError("needs one ground (:G) pin and a power (:P) pin in *.PININFO", cell=cell)
    run_dir = Path(run_dir or Path(build_dir) / "work" / "pex" / cell)
    cards = _cards(extract(gds, top, run_dir, "pex"))

    head = [c for c in cards if c.lower().startswith(".subckt")]
    ports = head[0].split()[2:] if head else []
    missing = [p for p in ref.pins if p not in ports]
    if missing:
        raise ShtickError(f"pins {missing} have no label in the extracted layout", cell=cell)
    names = {SUBSTRATE: ground[0]}

    def net(n):
        if n in ref.pins:
            return n
        if n not in names:  # internal node: Magic's a_x_y# names, made SPICE-safe
            names[n] = "n_" + _SAFE.sub("_", n)
        return names[n]

    devices, coupling, caps = [], [], {}
    for c in cards:
        f = c.split()
        kind = f[0][0].upper()
        if kind == "X":
            nodes, model, params = f[1:5], f[5], f[6:]
            if not model.startswith("sg13_"):
                raise ShtickError(f"unexpected extracted device {c!r}", cell=cell)
            nodes = [net(n) for n in nodes]
            if nodes[3] not in (ground if "nmos" in model else power):
                raise ShtickError(f"{f[0]}: bulk on {nodes[3]}, not a supply pin", cell=cell)
            devices.append((nodes + [model] + params, f[0]))
        elif kind == "C":
            a, b, value = net(f[1]), net(f[2]), _farads(f[3])
            if a == b:
                continue  # e.g. VSS to the substrate, which the taps tie together
            for n in (a, b):
                caps[n] = caps.get(n, 0.0) + value * 1e15
            coupling.append((min(a, b), max(a, b), f[3]))
        elif kind == "R":
            raise ShtickError(f"unexpected resistor in Magic's netlist {c!r}", cell=cell)
    if len(set(names.values())) != len(names):
        raise ShtickError("internal node names collide after renaming", cell=cell)
    # Magic writes its cards in an order that changes from run to run (same values), and
    # ngspice's node and matrix order follow the card order, which moves its results in the
    # sixth digit: cards in a canonical order make the same layout simulate identically.
    body = [" ".join([name] + card) for card, name in sorted(devices)]
    body += [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(sorted(coupling))]

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(
        f"* {cell}: Magic extraction between two tap cells, parasitic C (cthresh 0);\n"
        f"* substrate node '{SUBSTRATE}' -> {ground[0]} (the taps tie it). Generated, do not edit.\n"
        f".subckt {cell} {' '.join(ref.pins)}\n" + "\n".join(body) + "\n.ends\n")
    caps = {n: round(v, 4) for n, v in sorted(caps.items())}
    out_path.with_name(f"{cell}.pex.json").write_text(json.dumps(caps, indent=1) + "\n")
    return out_path, caps
