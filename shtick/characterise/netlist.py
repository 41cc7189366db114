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
