"""Verilog (functional + zero-delay specify) view of the row cells.

Functions come from the transistors (shtick.views.logic), never typed, so the model cannot
drift from the layout's netlist. Like the kit's sg13g2_stdcell.v the supplies are not
ports: power is implicit in a logic simulation. Arcs are those of the Liberty view
(logic.arcs), so an SDF annotated from the Liberty finds every path it names.

Clocked dynamic (domino) cells get a behavioural model derived from the same transistors
(shtick.views.domino): the dynamic node is a reg that the clock's precharge level sets to
its precharge value and that the evaluate condition flips, once, while the clock is at its
evaluate level; it holds otherwise (as the keeper does), the output is its complement (the
cell's static inverter), and the node drives the DN / DP pin. The specify block names the
Liberty arcs: the evaluate and precharge clock edges, the fired edge of every data input,
$setuphold to the closing clock edge and $width of both clock phases. The FCR switch has no
logic: see its module.

    python -m shtick.views.verilog cells/row.cdl OUT.v
"""
import sys
from pathlib import Path

from shtick.views.domino import Domino, Switch, classify
from shtick.views.logic import Logic, arcs

DECL = {"I": "input", "O": "output", "B": "inout"}


def to_verilog(function):
    """Liberty sum of products ("(!A&B)|(C)", "1", "0") -> Verilog expression."""
    if function in ("0", "1"):
        return "1'b" + function
    return function.replace("!", "~").replace("&", " & ").replace("|", " | ")


def _edge(e):
    return "posedge" if e == "rise" else "negedge"


def _module_head(cell):
    """`celldefine, the module line and a declaration per signal port (supplies are not
    ports, as in the kit's sg13g2_stdcell.v)."""
    ports = [p for p in cell.pins if cell.directions.get(p) in DECL]
    return (["`celldefine", f"module {cell.name} ({', '.join(ports)});"]
            + [f"  {DECL[cell.directions[p]]} {p};" for p in ports])


def _clocked_end(clk, e=None, inputs=()):
    """The end of a clocked cell's specify block: $setup/$hold of every data input to the
    `e` (posedge/negedge) clock edge, $width of both clock levels; then the module's end."""
    out = []
    for p in inputs:
        out += [f"    $setup ({p}, {e} {clk}, 0);", f"    $hold ({e} {clk}, {p}, 0);"]
    return out + [f"    $width (posedge {clk}, 0);", f"    $width (negedge {clk}, 0);",
                  "  endspecify", "endmodule", "`endcelldefine", ""]


def write_domino(cell):
    d = Domino(cell)
    node, clk, y = d.node.lower(), d.clock, d.output
    pre, ev = d.clk_pre, d.clk_eval
    fire = to_verilog(d.fire_function())
    out = _module_head(cell)
    out += [f"  // {'n' if d.ntype else 'p'}-type domino gate: precharge while {clk} = {pre} "
            f"({d.node} = {d.node_pre}, {y} = {d.out_pre});",
            f"  // evaluate while {clk} = {ev}: {d.node} flips, and holds, once {fire}.",
            "  // Inputs must be monotonic during evaluate (rest -> active only).",
            f"  reg {node};",
            f"  wire fire = {fire};",
            f"  always @({clk} or fire)",
            f"    if ({clk} === 1'b{pre}) {node} = 1'b{d.node_pre};",
            f"    else if ({clk} === 1'b{ev}) begin",
            f"      if (fire === 1'b1) {node} = 1'b{1 - d.node_pre};",
            f"      else if (fire !== 1'b0 && {node} === 1'b{d.node_pre}) {node} = 1'bx;",
            "    end",
            f"    else {node} = 1'bx;",
            f"  assign {d.node} = {node};",
            f"  not ({y}, {node});",
            "  specify"]
    for a in d.arcs():
        src = f"1'b{1 if a.edge == 'rise' else 0}" if a.kind != "data" else a.related
        if a.kind == "data":
            e = "rise" if d.active else "fall"
        else:
            e = d.eval_edge() if a.kind == "evaluate" else d.close_edge()
        out.append(f"    ({_edge(e)} {a.related} => ({a.pin} : {src})) = (0, 0);")
    data_edge = _edge("rise" if d.active else "fall")
    out += [f"    $setuphold ({_edge(d.close_edge())} {clk}, {data_edge} {p}, 0, 0);"
            for p in d.inputs]
    out += _clocked_end(clk)
    return out


def write_flop(cell):
    """An edge-triggered flip-flop (shtick.views.tspc): a reg loaded with the next-state
    function at the active clock edge (x until the first edge, as the dynamic nodes are),
    the output its buffer; specify: the CLK -> Q path, $setup/$hold of every data input
    and $width of both clock levels, the Liberty view's arcs."""
    from shtick.views.tspc import STATE, Flop
    ff = Flop(cell)
    clk, q = ff.clock, ff.output
    nxt = to_verilog(ff.next_state()).replace(STATE, "iq")
    e = _edge(ff.edge)
    out = _module_head(cell)
    if ff.uses_state():
        # a toggle: no input decides the first state, which is x as the dynamic nodes'
        # charge is; a testbench that knows the real state may deposit it into iq
        out += [f"  // edge-triggered flip-flop: at every {e} {clk}, the state iq <= {nxt}.",
                "  // iq starts unknown (x), as the charge on the dynamic nodes does.",
                "  reg iq;",
                f"  always @({e} {clk}) iq <= {nxt};"]
    else:
        out += [f"  // edge-triggered flip-flop: at every {e} {clk}, {q} <= {nxt}.",
                "  reg iq;",
                f"  always @({e} {clk}) iq <= {nxt};"]
    for o in ff.outputs:
        out.append(f"  {'buf' if ff.function(o) == STATE else 'not'} ({o}, iq);")
    out.append("  specify")
    for o in ff.outputs:
        src = nxt if ff.function(o) == STATE else f"~({nxt})"
        out.append(f"    ({e} {clk} => ({o} : {src})) = (0, 0);")
    out += _clocked_end(clk, e, ff.inputs)
    return out


def write_fsm(cell):
    """A clocked cell with several state bits (shtick.views.fsm, the 2/3 divider cell):
    one reg per state bit (named iq_<the cell's net>), all loaded at the active clock edge
    with their next-state functions read from the transistors (x until known: no input
    sets them, as the charge on the dynamic nodes; a testbench may deposit a state, or
    apply the state machine's synchronising word); each output the reg or its complement.
    Specify: CLK -> every output, $setup/$hold of every data input, $width of both clock
    levels, the Liberty view's arcs."""
    from shtick.views.fsm import StateMachine
    m = StateMachine(cell)
    clk, e = m.clock, _edge(m.edge)

    def expr(bit):
        x = to_verilog(m.next_state(bit))
        for b in sorted(m.bits, key=len, reverse=True):
            x = x.replace(f"IQ_{b}", f"iq_{b}")
        return x
    out = _module_head(cell)
    out += [f"  // clocked state machine read from the transistors: state bits "
            f"{', '.join(m.bits)} (the cell's nets),",
            f"  // loaded together at every {e} {clk}. They start unknown (x), as the charge",
            "  // on the dynamic nodes does: no input sets them.",
            "  reg " + ", ".join(f"iq_{b}" for b in m.bits) + ";",
            f"  always @({e} {clk}) begin"]
    out += [f"    iq_{b} <= {expr(b)};" for b in m.bits]
    out.append("  end")
    for o in m.outputs:
        f = m.functions[o]
        node = f.split("_", 1)[1]
        out.append(f"  {'buf' if f.startswith('IQ_') else 'not'} ({o}, iq_{node});")
    out.append("  specify")
    for o in m.outputs:
        f = m.functions[o]
        node = f.split("_", 1)[1]
        src = expr(node) if f.startswith("IQ_") else f"~({expr(node)})"
        out.append(f"    ({e} {clk} => ({o} : {src})) = (0, 0);")
    out += _clocked_end(clk, e, m.inputs)
    return out


def write_switch(cell):
    sw = Switch(cell)
    a, b = sw.ends
    out = _module_head(cell)
    out += [f"  // FCR charge-recycling switch: while {sw.gate} = 1 it lets charge flow between "
            f"{a} and {b}",
            "  // (the dynamic nodes of an n-type and a p-type gate, both then precharging).",
            "  // It shortens the precharge and saves energy but never decides a logic value,",
            "  // so the model drives nothing; it has no timing arcs (see the Liberty view).",
            "endmodule", "`endcelldefine", ""]
    return out


def write_module(cell):
    kind = classify(cell)
    if kind == "flop":
        return write_flop(cell)
    if kind == "domino":
        return write_domino(cell)
    if kind == "fsm":
        return write_fsm(cell)
    if kind == "switch":
        return write_switch(cell)
    out = _module_head(cell)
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
