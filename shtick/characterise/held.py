"""Benches of clocked cells whose leakage states hold their charged nodes (the flip-flops'
FlopBench, the state machine's FsmBench): the schematic with every internal net brought
out to a resistor and a source, so that an operating point can hold each node that keeps
charge at its switch-level value (shtick.characterise.flop.FlopBench.add_leakage_states
says why). One copy, so the two benches hold nodes the same way.

A bench mixing this in sets `self.reading` (its Flop or StateMachine: `nets`, `logic`) and
`self.schematic`.
"""
from shtick.characterise.netlist import schematic_netlist


class HeldNets:
    def _internal(self):
        """The cell's nets that are not pins, in the reading's (sorted) order."""
        return [n for n in self.reading.nets if n not in self.cell.pins]

    def _bring_out(self, out):
        """Deck header `out` with the cell instantiated as CELL_x (internal nets as extra
        pins), each net on RF_n to a source VF_n; free nets see 1e15 ohm."""
        nets = self._internal()
        lg = self.reading.logic
        pins = {lg.vdd: "VDD", lg.vss: "VSS"}
        out = [x for x in out if not x.startswith("XDUT ")]
        out.insert(4, ".param " + " ".join(f"vf_{n}=0 rf_{n}=1e15" for n in nets))
        out.append("XDUT " + " ".join(pins.get(p, p) for p in self.cell.pins)
                   + " " + " ".join(f"f_{n}" for n in nets) + f" {self.cell.name}_x")
        for n in nets:
            out += [f"RF_{n} f_{n} g_{n} {{rf_{n}}}", f"VF_{n} g_{n} 0 DC {{vf_{n}}}"]
        return out

    def _held_netlist(self, work):
        """The schematic as CELL_x with the internal nets as pins, written to work/cell.sp."""
        name = self.cell.name
        text = schematic_netlist(self.cell).replace(
            f".subckt {name} {' '.join(self.cell.pins)}",
            f".subckt {name}_x {' '.join(self.cell.pins + self._internal())}")
        path = work / "cell.sp"
        path.write_text(text.replace(f".ends {name}", f".ends {name}_x"))
        return path

    def _hold(self, s, floating, where=""):
        """Params holding every floating net at its value in `s` through 1 mohm (the others
        free); a floating net without a 0/1 value is an error (`where` ends its message)."""
        params = {}
        for n in self._internal():
            held = n in floating
            if held and s.get(n) not in (0, 1):
                raise ValueError(f"{self.cell.name}: {n} undefined{where}")
            params[f"vf_{n}"] = self.vdd * s[n] if held else 0.0
            params[f"rf_{n}"] = 1e-3 if held else 1e15
        return params

    def _held_op(self, levels, params, tag):
        """Operating point with the sources at `levels` [(pin, 0/1)] and the nets held by
        `params`; echoes the power drawn from all of them, the holding sources included."""
        self._op_power(levels, tag, [f"i(VF_{n})*{params[f'vf_{n}']:.6g}"
                                     for n in self._internal()])
