"""The Verilog specify blocks against the Liberty timing arcs: one arc list per cell from
each view, matched one to one.

Both views are written from the same arc lists (logic.arcs, domino.Arc, the TSPC
descriptions), but written independently (shtick.views.verilog, shtick.views.liberty,
shtick.characterise), so this reads the two files back and compares what they say.

An arc is (kind, frm, to, frm_edge, to_edge, sense):
  delay   frm = related pin, to = output pin; frm_edge the input edge, to_edge the output
          edge, sense the unateness.
  setup / hold
          frm = the clock (reference), to = the constrained data pin; frm_edge the clock
          edge, to_edge the data edge.
  width   frm = to = the clock pin; frm_edge 'rise' for the high pulse (Verilog
          `$width (posedge CLK, ...)`, Liberty `min_pulse_width_high`), 'fall' for the low.
A Verilog arc states only part of this: a simple path `(A => Y)` names no edge, no output
edge and no sense; `(posedge CLK => (Y : 1'b1))` names the clock edge and, with a constant
data source, the output edge; `+=>`/`-=>` (or `+:`/`-:`) a sense. What the specify leaves
open (None) is not compared; what it states must equal the Liberty's.

The Liberty side derives the same fields from the timing group:
  combinational / clear / preset: the output edges are the tables it has (cell_rise,
          cell_fall); the input edges follow from timing_sense (positive_unate: the same
          edges, negative_unate: the opposite, non_unate: both). A field is one edge when
          exactly one is possible, None (both) otherwise. A `clear` arc on CLK with
          positive_unate and only cell_fall is thus (negedge CLK => (Y : 1'b0)), which is
          how shtick's Verilog states the precharge of an n-type domino gate; a `preset`
          arc on CLKB with only cell_rise is (posedge CLKB => (Y : 1'b1)), a p-type's.
  rising_edge / falling_edge: the clock edge; the output edges from the tables.
  setup_* / hold_*: the clock edge from the suffix; the data edge from the constraint
          tables (rise_constraint only: rise, fall_constraint only: fall, both: None).
  min_pulse_width_high / _low on a pin: a width arc.
Check arcs are written differently by design: one Verilog `$setuphold (clk, data, s, h)`
is the two Liberty groups setup_* and hold_* of the data pin; `$setup (data, clk, s)` and
`$hold (clk, data, h)` are one each. A timing group with several related pins is one arc
per related pin. A specify line or timing_type this module does not know is an error, never
skipped.
"""
import re
from collections import namedtuple
from pathlib import Path

from shtick.characterise.checks import read_liberty

Arc = namedtuple("Arc", "kind frm to frm_edge to_edge sense")

EDGE = {"posedge": "rise", "negedge": "fall"}
FLIP = {"rise": "fall", "fall": "rise"}
CLOCK_EDGE = {"rising": "rise", "falling": "fall"}
POLARITY = {"+": "positive_unate", "-": "negative_unate", "": None}


class ArcFormatError(ValueError):
    pass


def _one(edges):
    return next(iter(edges)) if len(edges) == 1 else None


# -- Verilog ---------------------------------------------------------------------------------
_MODULE = re.compile(r"^module\s+(\w+)\s*\((?:.|\n)*?^endmodule", re.M)
_SPECIFY = re.compile(r"^\s*specify\s*$((?:.|\n)*?)^\s*endspecify\s*$", re.M)
_PATH = re.compile(r"^\((.*)\)\s*=\s*\(.*\)\s*;$")
_EVENT = re.compile(r"^(?:(posedge|negedge)\s+)?(\w+)$")


def _event(text, line):
    m = _EVENT.match(text.strip())
    if not m:
        raise ArcFormatError(f"specify event {text!r} not understood: {line}")
    return m.group(2), EDGE.get(m.group(1))


def _path(inner, line):
    """`[edge] IN [+-]=> OUT` or `[edge] IN [+-]=> (OUT [+-]: SOURCE)` -> Arc."""
    m = re.match(r"^(.*?)([+-]?)=>(.*)$", inner)
    if not m:
        raise ArcFormatError(f"specify path not understood (only '=>' paths): {line}")
    frm, frm_edge = _event(m.group(1), line)
    sense = POLARITY[m.group(2)]
    rhs = m.group(3).strip()
    to_edge = None
    if rhs.startswith("("):
        d = re.match(r"^\(\s*(\w+)\s*([+-]?):\s*(.*)\)$", rhs, re.S)
        if not d:
            raise ArcFormatError(f"specify data path not understood: {line}")
        to, source = d.group(1), d.group(3).strip()
        sense = sense or POLARITY[d.group(2)]
        to_edge = {"1'b1": "rise", "1'b0": "fall"}.get(source)
    else:
        to = rhs
        if not re.fullmatch(r"\w+", to):
            raise ArcFormatError(f"specify path output not understood: {line}")
    return Arc("delay", frm, to, frm_edge, to_edge, sense)


def _task(name, args, line):
    """A timing check -> its Arcs (a $setuphold is two)."""
    if name == "setuphold":
        (clk, ce), (data, de) = _event(args[0], line), _event(args[1], line)
        return [Arc("setup", clk, data, ce, de, None), Arc("hold", clk, data, ce, de, None)]
    if name == "setup":
        (data, de), (clk, ce) = _event(args[0], line), _event(args[1], line)
        return [Arc("setup", clk, data, ce, de, None)]
    if name == "hold":
        (clk, ce), (data, de) = _event(args[0], line), _event(args[1], line)
        return [Arc("hold", clk, data, ce, de, None)]
    if name == "width":
        clk, ce = _event(args[0], line)
        if ce is None:
            raise ArcFormatError(f"$width without an edge: {line}")
        return [Arc("width", clk, clk, ce, None, None)]
    raise ArcFormatError(f"specify task ${name} not understood: {line}")


def verilog_arcs(text):
    """{module name: [Arc]} of every module of a Verilog text (a module without a specify
    block has no arc)."""
    out = {}
    for m in _MODULE.finditer(text):
        arcs = []
        for block in _SPECIFY.findall(m.group(0)):
            for line in (ln.strip() for ln in block.splitlines()):
                if not line or line.startswith("//"):
                    continue
                if line.startswith("$"):
                    t = re.match(r"^\$(\w+)\s*\((.*)\)\s*;$", line)
                    if not t:
                        raise ArcFormatError(f"specify task not understood: {line}")
                    arcs += _task(t.group(1), [a.strip() for a in t.group(2).split(",")], line)
                    continue
                p = _PATH.match(line)
                if not p:
                    raise ArcFormatError(f"specify line not understood in {m.group(1)}: {line}")
                arcs.append(_path(p.group(1), line))
        out[m.group(1)] = arcs
    return out


# -- Liberty ---------------------------------------------------------------------------------
def _s(v):
    return None if v is None else str(v).strip().strip('"')


def _tables(group, names):
    return {edge for name, edge in names if group.get_groups(name)}


def _timing_arcs(pin, t):
    kind = _s(t["timing_type"]) or "combinational"
    sense = _s(t["timing_sense"])
    related = _s(t["related_pin"])
    if not related:
        raise ArcFormatError(f"timing group of pin {pin} without related_pin")
    out_edges = _tables(t, (("cell_rise", "rise"), ("cell_fall", "fall")))
    m = re.fullmatch(r"(setup|hold)_(rising|falling)", kind)
    arcs = []
    for frm in related.split():
        if m:
            data = _tables(t, (("rise_constraint", "rise"), ("fall_constraint", "fall")))
            arcs.append(Arc(m.group(1), frm, pin, CLOCK_EDGE[m.group(2)], _one(data), None))
        elif kind in ("rising_edge", "falling_edge"):
            arcs.append(Arc("delay", frm, pin, CLOCK_EDGE[kind[:-5]], _one(out_edges), sense))
        elif kind in ("combinational", "clear", "preset"):
            if sense == "positive_unate":
                in_edges = out_edges
            elif sense == "negative_unate":
                in_edges = {FLIP[e] for e in out_edges}
            else:
                in_edges = {"rise", "fall"}
            arcs.append(Arc("delay", frm, pin, _one(in_edges), _one(out_edges), sense))
        else:
            raise ArcFormatError(f"timing_type {kind} of pin {pin} not understood")
    return arcs


def liberty_arcs(lib):
    """{cell name: [Arc]} of a Liberty library (a liberty-parser group, or a path)."""
    if isinstance(lib, (str, Path)):
        lib = read_liberty(lib)
    out = {}
    for cell in lib.get_groups("cell"):
        arcs = []
        for pin in cell.get_groups("pin"):
            name = _s(pin.args[0])
            for attr, edge in (("min_pulse_width_high", "rise"), ("min_pulse_width_low", "fall")):
                if pin[attr] is not None:
                    arcs.append(Arc("width", name, name, edge, None, None))
            for t in pin.get_groups("timing"):
                arcs += _timing_arcs(name, t)
        out[_s(cell.args[0])] = arcs
    return out


# -- comparison ------------------------------------------------------------------------------
def _fits(v, lib):
    """A Verilog arc states no more than, and nothing other than, the Liberty arc."""
    return (v.kind, v.frm, v.to) == (lib.kind, lib.frm, lib.to) and all(
        getattr(v, f) is None or getattr(v, f) == getattr(lib, f)
        for f in ("frm_edge", "to_edge", "sense"))


def match(varcs, larcs):
    """Largest one-to-one matching of Verilog arcs to Liberty arcs (augmenting paths):
    (unmatched Verilog arcs, unmatched Liberty arcs)."""
    owner = [None] * len(larcs)          # Liberty arc index -> Verilog arc index

    def place(i, seen):
        for j, la in enumerate(larcs):
            if j in seen or not _fits(varcs[i], la):
                continue
            seen.add(j)
            if owner[j] is None or place(owner[j], seen):
                owner[j] = i
                return True
        return False

    placed = {i for i in range(len(varcs)) if place(i, set())}
    return ([v for i, v in enumerate(varcs) if i not in placed],
            [la for j, la in enumerate(larcs) if owner[j] is None])


def compare(verilog, liberties):
    """Problems (strings; [] when the views agree) between a Verilog file's specify arcs and
    every given Liberty file's timing arcs, cell by cell."""
    varcs = verilog_arcs(Path(verilog).read_text())
    problems = []
    for lib_path in liberties:
        name = Path(lib_path).name
        larcs = liberty_arcs(lib_path)
        for cell in sorted(set(varcs) | set(larcs)):
            if cell not in larcs:
                problems.append(f"{cell}: a Verilog module with no cell in {name}")
                continue
            if cell not in varcs:
                problems.append(f"{cell}: a cell of {name} with no Verilog module")
                continue
            only_v, only_l = match(varcs[cell], larcs[cell])
            problems += [f"{cell}: Verilog specify {a} has no arc in {name}" for a in only_v]
            problems += [f"{cell}: {name} arc {a} has no Verilog specify arc" for a in only_l]
    return problems
