"""Verilog (functional + zero-delay specify) view of the row cells.

Functions come from the transistors (shtick.views.logic), never typed, so the model cannot
drift from the layout's netlist. Like the kit's sg13g2_stdcell.v the supplies are not
ports: power is implicit in a logic simulation. Arcs are those of the Liberty view
(logic.arcs), so an SDF annotated from the Liberty finds every path it names.

    python -m shtick.views.verilog cells/row.cdl OUT.v
"""
import sys
from pathlib import Path

from shtick.views.logic import Logic, arcs

DECL = {"I": "input", "O": "output", "B": "inout"}


def to_verilog(function):
    """Liberty sum of products ("(!A&B)|(C)", "1", "0") -> Verilog expression."""
    if function in ("0", "1"):
        return "1'b" + function
    return function.replace("!", "~").replace("&", " & ").replace("|", " | ")


def write_module(cell):
    ports = [p for p in cell.pins if cell.directions.get(p) in DECL]
    out = ["`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    out += [f"  {DECL[cell.directions[p]]} {p};" for p in ports]
    lg = Logic(cell)
    if cell.devices and lg.outputs:
        if lg.is_static():
            out += [f"  assign {o} = {to_verilog(lg.function(o))};" for o in lg.outputs]
        else:   # a dynamic node holds charge: no combinational function to write
            out.append("  // dynamic cell: outputs depend on stored charge, not modelled here")
    cell_arcs = arcs(cell) if cell.devices and lg.is_static() else []
    if cell_arcs:
        out.append("  specify")
        out += [f"    ({i} => {o}) = (0, 0);" for i, o, _ in cell_arcs]
        out.append("  endspecify")
    out += ["endmodule", "`endcelldefine", ""]
    return out


def write_verilog(cells, library="shtick_hv"):
    out = [f"// {library}: functional models written by shtick.views.verilog from the CDL.",
           "// Supplies (VDD, VSS) are not ports, as in the kit's sg13g2_stdcell.v.",
           "`timescale 1ns/1ps", ""]
    for c in sorted(cells, key=lambda c: c.name):
        out += write_module(c)
    return "\n".join(out)


def main(argv=None):
    from shtick.netlist.cdl import parse_cdl
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m shtick.views.verilog NETLIST.cdl OUT.v", file=sys.stderr)
        return 2
    Path(args[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(args[1]).write_text(write_verilog(parse_cdl(args[0])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
