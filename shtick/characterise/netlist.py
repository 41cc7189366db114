"""The netlist each bench simulates: `.subckt CELL <pins in CDL order>` with X-instance
devices (the kit's hv models are subcircuits).

NETLIST_SOURCE is the one switch: "schematic" simulates the CDL itself; "pex" simulates the
Magic-extracted netlist with parasitic capacitance (shtick.extract.pex.pex_netlist, from the
GDS in the build dir). Cells without devices (tap, fill) always use the schematic: there is
nothing to extract.
"""
from pathlib import Path

NETLIST_SOURCE = "pex"


def schematic_netlist(cell):
    """The CDL cell as an ngspice subckt: M cards become X instances of the kit's models,
    with W, L, fingers and multiplier as written (source/drain areas from the model's ng)."""
    lines = [f".subckt {cell.name} {' '.join(cell.pins)}"]
    for d in cell.devices:
        name = d.name if d.name[0] in "Xx" else "X" + d.name
        lines.append(f"{name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.w:g}u l={d.l:g}u ng={d.ng} m={d.m}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def netlist_file(build_dir, cell, out_path, source=None):
    """Write the cell's netlist to out_path from the chosen source; returns the path."""
    source = source or NETLIST_SOURCE
    if source == "pex" and cell.devices:
        from shtick.extract.pex import pex_netlist    # Magic only when asked for
        path, _caps = pex_netlist(build_dir, cell.name, out_path,
                                  run_dir=Path(out_path).parent / "pex")
        return Path(path)
    Path(out_path).write_text(schematic_netlist(cell))
    return Path(out_path)


def _canonical_card(kind, f):
    """A capacitor's two nets in sorted order; a MOSFET's drain and source in sorted order
    (with their ad/as, pd/ps: the hv models are symmetric)."""
    if kind == "C":
        return sorted(f[:2]) + f[2:]
    params = f[5:]
    if f[0] > f[2]:
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        params = []
        for x in f[5:]:
            k, eq, val = x.partition("=")
            params.append(f"{swap.get(k, k)}={val}" if eq else x)
        f = [f[2], f[1], f[0]] + f[3:5]
    return f[:5] + sorted(params)


def canonical_netlist(path):
    """Rewrite a `.subckt` netlist in a canonical form: X and C cards sorted and renumbered,
    the terminals of each in a canonical order. Magic writes the same devices and
    capacitors in a different order, and with their terminals swapped, from one extraction
    to the next."""
    path = Path(path)
    head, body, tail = [], {"X": [], "C": []}, []
    for line in path.read_text().splitlines():
        kind = line[:1].upper()
        if kind in body and not tail:
            body[kind].append(_canonical_card(kind, line.split()[1:]))
        elif body["X"] or body["C"]:
            tail.append(line)
        else:
            head.append(line)
    cards = []
    for kind in ("X", "C"):
        for n, f in enumerate(sorted(body[kind])):
            cards.append(" ".join([f"{kind}{n}"] + f))
    path.write_text("\n".join(head + cards + tail) + "\n")
    return path
