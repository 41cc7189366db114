"""Liberty (NLDM) view of the row, one file per corner, from the characterisation results.

    python -m shtick.views.liberty BUILD_DIR cells/row.cdl lib/ [--jobs N]

characterises every cell at tt and ss (shtick.characterise), then writes
lib/<library>.lib per corner, lib/shtick_hv_datasheet.json (the DC figures and the stated
specs they are held to) and BUILD_DIR/characterise.json (all raw results and wall times,
for the reports). Cell areas come from BUILD_DIR/CELL.plan.json (width x height).

Units: ns, pF, V, uA, kohm, pW; internal energy in pJ (pF x V^2). Timing thresholds 50 %,
slew 20-80 % (the kit's own). A non-unate arc is characterised at its first sensitising
side-input vector.

Clocked dynamic (domino) cells are written as level-sensitive latches that their clock
resets to the precharge level, the form OpenSTA times as the circuit behaves
(docs/dynamic-views.md): `latch (IQ, IQN)` with `enable` the evaluate level of the clock,
`data_in` the output's value in evaluate read from the transistors (Domino.latch_data) and
`clear` (n-type: output precharged low) or `preset` (p-type: high) the precharge level; the
output is IQ. Arcs: clock -> output `rising_edge`/`falling_edge` (the evaluate edge) and
`clear`/`preset` (the precharge edge), data -> output `combinational` (the transparent
D -> Q arc, the input's active edge to the fired edge only: inputs are monotonic in
evaluate), setup/hold of each data input to the closing clock edge, min_pulse_width of both
clock phases. The dynamic-node pin (DN / DP) is an inout with its capacitance and no timing:
it exists only for the FCR switch. The FCR switch has pins, capacitance and leakage, no
function and no timing.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from shtick.characterise import corners as C
from shtick.characterise import specs
from shtick.characterise.netlist import NETLIST_SOURCE
from shtick.characterise.characterise import characterise_library, save, workers
from shtick.netlist.cdl import parse_cdl
from shtick.views.domino import Domino, Switch
from shtick.views.logic import Logic

DELAY_T, POWER_T = "delay_7x7", "power_7x7"
CLOCK_POWER_T = "power_slew_7"
_ING = {"rise": "rising", "fall": "falling"}
_TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def cell_area(build_dir, name):
    plan = json.loads((Path(build_dir) / f"{name}.plan.json").read_text())
    return plan["width_nm"] * plan["height_nm"] / 1e6


def _num(x):
    return f"{x:.6g}"


def _list(xs):
    return '"' + ", ".join(_num(x) for x in xs) + '"'


def _table(name, template, rows, ind, index_1=None, index_2=None):
    """A table group; `index_1` (`index_2`) overrides the template's first (second) index
    (a cell whose clock works only up to a measured slew has fewer rows than the library
    grid)."""
    vals = f",\\\n{ind}    ".join(_list(r) for r in rows)
    head = [f"{ind}{name} ({template}) {{"]
    if index_1 is not None:
        head.append(f"{ind}  index_1 ({_list(index_1)});")
    if index_2 is not None:
        head.append(f"{ind}  index_2 ({_list(index_2)});")
    return head + [f"{ind}  values ( \\", f"{ind}    {vals} \\", f"{ind}  );", f"{ind}}}"]


class _Out:
    def __init__(self):
        self.lines, self.depth = [], 0

    def __call__(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, head):
        self(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self("}")


def _when(inputs, state):
    return "&".join(("" if b == "1" else "!") + p for p, b in zip(inputs, state))


def _constraint_template(res):
    c = res["constraints"][0]
    return f"constraint_{len(c['index_data_slew_ns'])}x{len(c['index_clock_slew_ns'])}"


def _header(o, corner, dynamic=(), library=None):
    """Library header; `dynamic` holds the results of the domino cells, whose constraint
    and clock-power templates are added (only then, so a row-only library is unchanged).
    `library`: the library's name (default the corner's)."""
    lib = library or corner.library
    o.open(f"library ({lib})")
    for line in (
        f'comment : "shtick_hv row, sg13_hv devices, {corner.section} {corner.vdd:g} V '
        f'{corner.temp:g} C; characterised with ngspice by shtick.characterise";',
        "delay_model : table_lookup;", "in_place_swap_mode : match_footprint;",
        'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1uA";',
        'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1pW";',
        "capacitive_load_unit (1, pf);",
        f"nom_process : {corner.process:g};", f"nom_temperature : {corner.temp:g};",
        f"nom_voltage : {corner.vdd:g};",
        f"voltage_map (VDD, {corner.vdd:g});", "voltage_map (VSS, 0);",
        *[f"input_threshold_pct_{e} : {C.DELAY_PCT:g};" for e in ("rise", "fall")],
        *[f"output_threshold_pct_{e} : {C.DELAY_PCT:g};" for e in ("rise", "fall")],
        *[f"slew_lower_threshold_pct_{e} : {C.SLEW_LO_PCT:g};" for e in ("rise", "fall")],
        *[f"slew_upper_threshold_pct_{e} : {C.SLEW_HI_PCT:g};" for e in ("rise", "fall")],
        "slew_derate_from_library : 1;",
        "default_cell_leakage_power : 0;", "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;", "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;", "default_leakage_power_density : 0;",
        f"default_max_transition : {_num(C.INDEX_SLEW_NS[-1])};",
        f"default_max_capacitance : {_num(C.INDEX_LOAD_PF[-1])};",
    ):
        o(line)
    o.open(f"operating_conditions ({lib})")
    o(f"process : {corner.process:g};")
    o(f"temperature : {corner.temp:g};")
    o(f"voltage : {corner.vdd:g};")
    o("tree_type : balanced_tree;")
    o.close()
    o(f"default_operating_conditions : {lib};")
    for name, var1 in ((DELAY_T, "input_net_transition"), (POWER_T, "input_transition_time")):
        o.open(("lu_table_template" if name == DELAY_T else "power_lut_template")
               + f" ({name})")
        o(f"variable_1 : {var1};")
        o("variable_2 : total_output_net_capacitance;")
        o(f"index_1 ({_list(C.INDEX_SLEW_NS)});")
        o(f"index_2 ({_list(C.INDEX_LOAD_PF)});")
        o.close()
    checked = [r for r in dynamic if r.get("constraints")]
    if checked:
        c = checked[0]["constraints"][0]
        o.open(f"lu_table_template ({_constraint_template(checked[0])})")
        o("variable_1 : constrained_pin_transition;")
        o("variable_2 : related_pin_transition;")
        o(f"index_1 ({_list(c['index_data_slew_ns'])});")
        o(f"index_2 ({_list(c['index_clock_slew_ns'])});")
        o.close()
    if dynamic:
        o.open(f"power_lut_template ({CLOCK_POWER_T})")
        o("variable_1 : input_transition_time;")
        o(f"index_1 ({_list(C.INDEX_SLEW_NS)});")
        o.close()


def _cell_head(o, cell, area):
    o.open(f"cell ({cell.name})")
    o(f"area : {_num(area)};")


def _leakage(o, inputs, leak, when=None):
    """cell_leakage_power (the mean) and a leakage_power group per state; its condition is
    `when(state)` (default: the state read as levels of `inputs`); `inputs` empty: no
    groups (a cell without inputs has one state and no condition to write)."""
    o(f"cell_leakage_power : {_num(sum(leak.values()) / len(leak))};")
    if not inputs:
        return
    for state, value in leak.items():
        o.open("leakage_power ()")
        o(f"value : {_num(value)};")
        o(f'when : "{when(state) if when else _when(inputs, state)}";')
        o("related_pg_pin : VDD;")
        o.close()


def _pg_pins(o, lg):
    for pg, kind in ((lg.vdd, "primary_power"), (lg.vss, "primary_ground")):
        o.open(f"pg_pin ({pg})")
        o(f"pg_type : {kind};")
        o(f"voltage_name : {'VDD' if kind == 'primary_power' else 'VSS'};")
        o.close()


def _pin_head(o, lg, name, direction, cap=None):
    o.open(f"pin ({name})")
    o(f"direction : {direction};")
    o(f"related_power_pin : {lg.vdd};")
    o(f"related_ground_pin : {lg.vss};")
    for k, v in sorted((cap or {}).items()):
        o(f"{k} : {_num(v)};")


def _out_pin_head(o, lg, name, function, limits=True):
    """An output pin's opening lines; `function` the whole attribute (function or
    state_function); `limits`: the grid's largest load and slew as its max_* (an output
    with timing arcs)."""
    o.open(f"pin ({name})")
    o("direction : output;")
    o(function)
    o(f"related_power_pin : {lg.vdd};")
    o(f"related_ground_pin : {lg.vss};")
    if limits:
        o(f"max_capacitance : {_num(C.INDEX_LOAD_PF[-1])};")
        o(f"max_transition : {_num(C.INDEX_SLEW_NS[-1])};")


def _clock_pin_head(o, lg, clock, res, high, low, max_transition=None):
    """A clocked cell's clock pin up to its pulse widths; `max_transition` its measured
    slew limit (toggle and state-machine cells)."""
    _pin_head(o, lg, clock, "input", res["pins"][clock])
    o("clock : true;")
    if max_transition is not None:
        o(f"max_transition : {_num(max_transition)};")
    o(f"min_pulse_width_high : {_num(high)};")
    o(f"min_pulse_width_low : {_num(low)};")


def _slew_power(o, tables, when=None, index_1=None):
    """internal_power over the clock-slew template only ({rise_power: values, ...}): a
    clock or data pin's own energy; `index_1` overrides the slews (a measured limit)."""
    o.open("internal_power ()")
    if when is not None:
        o(f'when : "{when}";')
    o("related_pg_pin : VDD;")
    for t, vals in tables.items():
        o.open(f"{t} ({CLOCK_POWER_T})")
        if index_1 is not None:
            o(f"index_1 ({_list(index_1)});")
        o(f"values ({_list(vals)});")
        o.close()
    o.close()


def _edge_arc(o, clock, ing, a, n=None, slews=None):
    """The clock's edge arc of an output: non_unate `ing`_edge timing with the four delay
    tables of arc `a`, cut to the first `n` slews (`slews`, the index) when given."""
    o.open("timing ()")
    o(f'related_pin : "{clock}";')
    o("timing_sense : non_unate;")
    o(f"timing_type : {ing}_edge;")
    for t in _TIMING:
        o.lines += _table(t, DELAY_T, a[t] if n is None else a[t][:n], "  " * o.depth, slews)
    o.close()


def _edge_power(o, related, a, n=None, slews=None):
    """The internal energy of arc `a` from `related` (power_7x7 tables), cut as _edge_arc."""
    o.open("internal_power ()")
    o(f'related_pin : "{related}";')
    o("related_pg_pin : VDD;")
    for t in ("rise_power", "fall_power"):
        o.lines += _table(t, POWER_T, a[t] if n is None else a[t][:n], "  " * o.depth, slews)
    o.close()


def _setup_hold(o, res, pin, ing, template=None):
    """setup/hold timing of `pin` to the clock's active edge, rise and fall constraint
    tables; `template` None: each table's own size, its indices written out (the clock
    slews of a cell with a measured limit are not the template's)."""
    for c in (c for c in res["constraints"] if c["input"] == pin):
        o.open("timing ()")
        o(f'related_pin : "{c["related"]}";')
        o(f"timing_type : {c['check']}_{ing};")
        tpl = template or f"constraint_{len(c['index_data_slew_ns'])}x" \
                          f"{len(c['index_clock_slew_ns'])}"
        idx = () if template else (c["index_data_slew_ns"], c["index_clock_slew_ns"])
        for e in ("rise", "fall"):
            o.lines += _table(f"{e}_constraint", tpl, c[e], "  " * o.depth, *idx)
        o.close()


def _domino_cell(o, cell, res, area):
    """A domino gate as a latch its clock resets to the precharge level (see the module
    docstring). The latch form comes from the transistors (shtick.views.domino), not from
    the characterisation results."""
    d = Domino(cell)
    lg = d.logic
    _cell_head(o, cell, area)
    _leakage(o, lg.inputs, res["leakage"])
    _pg_pins(o, lg)
    enable = d.clock if d.clk_eval else "!" + d.clock
    reset = d.clock if d.clk_pre else "!" + d.clock
    o.open("latch (IQ, IQN)")
    o(f'enable : "{enable}";')
    o(f'data_in : "{d.latch_data()}";')
    o(f'{d.latch_reset()} : "{reset}";')
    o.close()
    # the clock: both phases' minimum widths, its own internal energy when the gate does
    # not fire (when it fires, the output's clock arcs carry the energy)
    w = res["min_pulse_width"]
    hi, lo = (w["evaluate"], w["precharge"]) if d.clk_eval else (w["precharge"], w["evaluate"])
    _clock_pin_head(o, lg, d.clock, res, hi, lo)
    _slew_power(o, {t: res["clock_power"][t] for t in ("rise_power", "fall_power")},
                when=f"!({d.fire_function()})")
    o.close()
    # the dynamic node: only for the FCR switch, no timing
    _pin_head(o, lg, d.node, "inout", {"capacitance": res["node_cap_pf"]})
    o.close()
    template = _constraint_template(res)
    for p in d.inputs:
        _pin_head(o, lg, p, "input", res["pins"][p])
        for c in (c for c in res["constraints"] if c["input"] == p):
            o.open("timing ()")
            o(f'related_pin : "{c["related"]}";')
            o(f"timing_type : {c['check']}_{_ING[c['clock_edge']]};")
            o.lines += _table(f"{c['data_edge']}_constraint", template, c["values"],
                              "  " * o.depth)
            o.close()
        o.close()
    _out_pin_head(o, lg, d.output, 'function : "IQ";')
    for a in res["arcs"]:
        e = a["edge"]
        o.open("timing ()")
        o(f'related_pin : "{a["input"]}";')
        if a["kind"] == "evaluate":
            o("timing_sense : non_unate;")
            o(f"timing_type : {_ING[d.eval_edge()]}_edge;")
        elif a["kind"] == "precharge":
            o("timing_sense : positive_unate;")
            o(f"timing_type : {d.latch_reset()};")
        else:
            o("timing_sense : positive_unate;")
            o("timing_type : combinational;")
        for t in (f"cell_{e}", f"{e}_transition"):
            o.lines += _table(t, DELAY_T, a[t], "  " * o.depth)
        o.close()
    for inp in dict.fromkeys(a["input"] for a in res["arcs"]):
        o.open("internal_power ()")
        o(f'related_pin : "{inp}";')
        o("related_pg_pin : VDD;")
        for a in (a for a in res["arcs"] if a["input"] == inp):
            o.lines += _table(f"{a['edge']}_power", POWER_T, a[f"{a['edge']}_power"],
                              "  " * o.depth)
        o.close()
    o.close()
    o.close()


def _ff_group(o, ff, next_state):
    """`ff (IQ, IQN)` clocked on the flip-flop's active edge (shtick.views.tspc.Flop)."""
    o.open("ff (IQ, IQN)")
    o(f'clocked_on : "{ff.clock if ff.edge == "rise" else "!" + ff.clock}";')
    o(f'next_state : "{next_state}";')
    o.close()


def _flop_cell(o, cell, res, area):
    """An edge-triggered flip-flop (shtick.views.tspc): `ff (IQ, IQN)` clocked on its
    active edge with the next_state read from the transistors; CLK -> Q `rising_edge` (or
    falling_edge) arcs, setup/hold of every data input to that edge, both pulse widths."""
    from shtick.views.tspc import Flop
    ff = Flop(cell)
    lg = ff.logic
    ing = _ING[ff.edge]
    _cell_head(o, cell, area)
    _leakage(o, lg.inputs, res["leakage"])
    _pg_pins(o, lg)
    _ff_group(o, ff, res["next_state"])
    w = res["min_pulse_width"]
    _clock_pin_head(o, lg, ff.clock, res, w["high"], w["low"])
    for stored in ("1", "0"):
        neg = "" if stored == "1" else "!"
        _slew_power(o, {t: res["clock_power"][stored][t] for t in ("rise_power", "fall_power")},
                    when=f'{neg}{ff.output}&{neg}({res["next_state"]})')
    o.close()
    template = _constraint_template(res)
    for p in ff.inputs:
        _pin_head(o, lg, p, "input", res["pins"][p])
        _setup_hold(o, res, p, ing, template)
        _slew_power(o, {t: res["data_power"][p][t] for t in ("rise_power", "fall_power")})
        o.close()
    _out_pin_head(o, lg, ff.output, 'function : "IQ";')
    a = res["arcs"][0]
    _edge_arc(o, ff.clock, ing, a)
    _edge_power(o, ff.clock, a)
    o.close()
    o.close()


def _toggle_cell(o, cell, res, area, limit_i):
    """A toggle flip-flop (a divide-by-2: next_state "(!IQ)", no data input): `ff (IQ, IQN)`
    clocked on its active edge, every output a function of IQ with its CLK -> output edge
    arc; the clock pin carries the measured slew limit (max_transition: the largest grid
    slew at which the cell toggles at every corner characterised, `limit_i` into
    INDEX_SLEW_NS), and every table runs only over the slews up to it."""
    from shtick.views.tspc import Flop
    ff = Flop(cell)
    lg = ff.logic
    ing = _ING[ff.edge]
    slews = C.INDEX_SLEW_NS[:limit_i + 1]
    n = len(slews)
    _cell_head(o, cell, area)
    _leakage(o, [ff.clock, ff.output], res["leakage"])    # (clock level, stored value)
    _pg_pins(o, lg)
    _ff_group(o, ff, res["next_state"])
    w = res["min_pulse_width"]
    _clock_pin_head(o, lg, ff.clock, res, w["high"], w["low"], slews[-1])
    # the idle edge's own energy
    _slew_power(o, {t: vals[:n] for t, vals in res["clock_power"].items()}, index_1=slews)
    o.close()
    for out in ff.outputs:
        _out_pin_head(o, lg, out, f'function : "{ff.function(out)}";')
        a = next(a for a in res["arcs"] if a["output"] == out)
        _edge_arc(o, ff.clock, ing, a, n, slews)
        if "rise_power" in a:
            _edge_power(o, ff.clock, a, n, slews)
        o.close()
    o.close()


def _fsm_cell(o, cell, res, area, limit_i):
    """A clocked cell with several state bits (shtick.views.fsm, the 2/3 divider cell): a
    `statetable` over the clock and the data inputs whose internal nodes are the state bits
    (named as the cell's own nets), its rows the next-state table read from the transistors
    (reached states only); every output a `state_function` of one node; CLK -> output
    `rising_edge` (or falling_edge) arcs over the slews up to the measured clock-slew limit
    (`max_transition` on the clock pin, as the toggle flip-flop), setup/hold of every data
    input to the active edge, both pulse widths, pin capacitances and leakage per pin
    condition. No internal power (docs/dynamic-views.md)."""
    from shtick.views.fsm import StateMachine
    m = StateMachine(cell)
    lg = m.logic
    ing = _ING[m.edge]
    slews = C.INDEX_SLEW_NS[:limit_i + 1]
    n = len(slews)
    _cell_head(o, cell, area)
    # the leakage states are keyed by their conditions already
    _leakage(o, lg.inputs, res["leakage"], when=lambda w: w)
    _pg_pins(o, lg)
    o.open(f'statetable ("{" ".join([m.clock] + m.inputs)}", "{" ".join(m.bits)}")')
    lh = "LH"
    edge = "R" if m.edge == "rise" else "F"
    rows = []
    for code in m.states:
        for v in m.vectors():
            nxt = m.step(v, code)
            rows.append(f"{edge} {' '.join(lh[v[p]] for p in m.inputs)} : "
                        f"{' '.join(lh[b] for b in code)} : {' '.join(lh[b] for b in nxt)}")
    rows.append(f"~{edge} {' '.join('-' for _ in m.inputs)} : "
                f"{' '.join('-' for _ in m.bits)} : {' '.join('N' for _ in m.bits)}")
    ind = "  " * o.depth
    o.lines.append(f'{ind}table : "' + f", \\\n{ind}         ".join(rows) + '";')
    o.close()
    w = res["min_pulse_width"]
    _clock_pin_head(o, lg, m.clock, res, w["high"], w["low"], slews[-1])
    o.close()
    for p in m.inputs:
        _pin_head(o, lg, p, "input", res["pins"][p])
        _setup_hold(o, res, p, ing)
        o.close()
    for out in m.outputs:
        f = m.functions[out]
        node = f.split("_", 1)[1]
        _out_pin_head(o, lg, out,
                      f'state_function : "{"" if f.startswith("IQ_") else "!"}{node}";')
        _edge_arc(o, m.clock, ing, next(a for a in res["arcs"] if a["output"] == out),
                  n, slews)
        o.close()
    o.close()


def _switch_cell(o, cell, res, area):
    """The FCR switch: pins, capacitance and leakage; no function, no timing."""
    sw = Switch(cell)
    lg = Logic(cell)
    _cell_head(o, cell, area)
    _leakage(o, sw.inputs, res["leakage"])
    _pg_pins(o, lg)
    _pin_head(o, lg, sw.gate, "input", res["pins"][sw.gate])
    o.close()
    for p in sw.ends:
        _pin_head(o, lg, p, "inout", res["pins"][p])
        o.close()
    o.close()


def slew_limits(results):
    """{cell: index into INDEX_SLEW_NS} of every cell with a measured clock-slew limit: the
    least over the corners characterised together."""
    out = {}
    for res in results.values():
        for name, r in res.items():
            if "slew_limit_i" in r:
                out[name] = min(out.get(name, r["slew_limit_i"]), r["slew_limit_i"])
    return out


def _cell(o, cell, res, area, limit_i=None):
    if res["kind"] == "fsm":
        return _fsm_cell(o, cell, res, area,
                         res["slew_limit_i"] if limit_i is None else limit_i)
    if res.get("toggle"):
        return _toggle_cell(o, cell, res, area,
                            res["slew_limit_i"] if limit_i is None else limit_i)
    if res["kind"] == "flop":
        return _flop_cell(o, cell, res, area)
    if res["kind"] == "domino":
        return _domino_cell(o, cell, res, area)
    if res["kind"] == "switch":
        return _switch_cell(o, cell, res, area)
    lg = Logic(cell)
    _cell_head(o, cell, area)
    if res["kind"] == "empty":
        role = dict(tap="is_tap_cell", fill="is_filler_cell")
        o(f"{role.get(_role(cell), 'is_filler_cell')} : true;")
    if res["kind"] == "decap":
        o("is_decap_cell : true;")
    _leakage(o, lg.inputs, res["leakage"])
    _pg_pins(o, lg)
    for p in lg.inputs:
        cap = res["pins"][p]
        _pin_head(o, lg, p, "input")
        # this order, not _pin_head's sorted one: the row cells' committed views
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            o(f"{k} : {_num(cap[k])};")
        o.close()
    for p in lg.outputs:
        arcs = [a for a in res["arcs"] if a["output"] == p]
        _out_pin_head(o, lg, p, f'function : "{lg.function(p)}";', limits=bool(arcs))
        for a in arcs:
            o.open("timing ()")
            o(f'related_pin : "{a["input"]}";')
            o(f"timing_sense : {a['sense']};")
            o("timing_type : combinational;")
            for t in _TIMING:
                o.lines += _table(t, DELAY_T, a[t], "  " * o.depth)
            o.close()
        for a in arcs:
            _edge_power(o, a["input"], a)
        o.close()
    o.close()


def _role(cell):
    m = re.search(r"^\*\.ROLE\s+(\w+)", cell.text, re.M | re.I)
    return m.group(1).lower() if m else None


def _area(build_dir, name):
    """The cell's area from its plan; 0 for a cell without a layout yet (the datasheet
    says so)."""
    if not (Path(build_dir) / f"{name}.plan.json").exists():
        return 0.0
    return cell_area(build_dir, name)


def liberty_text(cells, results, build_dir, corner, limits=None, library=None):
    """`limits` {cell: slew index}: the clock-slew limits over every corner (slew_limits);
    without it, each cell's own at this corner. `library`: the name prefix instead of
    "shtick_hv" (a separate library of cells not yet in the main one)."""
    o = _Out()
    name = corner.library.replace("shtick_hv", library, 1) if library else None
    _header(o, corner, [results[c.name] for c in cells
                        if results[c.name]["kind"] in ("domino", "flop", "fsm")], name)
    for cell in cells:
        start = len(o.lines)
        _cell(o, cell, results[cell.name], _area(build_dir, cell.name),
              (limits or {}).get(cell.name))
        o.lines[start:] = pins_in_port_order(o.lines[start:], cell.pins)
    o.close()
    return "\n".join(o.lines) + "\n"


def pins_in_port_order(lines, ports):
    """A cell group's lines with its `pin (...)` groups in the order of the cell's ports
    (its CDL .SUBCKT line: the interface every view carries), all where the first stood."""
    head = lines[0]
    indent = " " * (len(head) - len(head.lstrip()) + 2)
    blocks, rest, first, k = {}, [], None, 0
    while k < len(lines):
        line = lines[k]
        if line.startswith(indent + "pin (") and line.endswith("{"):
            end = lines.index(indent + "}", k)
            name = line[len(indent) + 5:line.index(")")].strip().strip('"')
            blocks[name] = lines[k:end + 1]
            if first is None:
                first = len(rest)
            k = end + 1
            continue
        rest.append(line)
        k += 1
    if first is None:
        return lines
    order = [p for p in ports if p in blocks] + [p for p in blocks if p not in ports]
    return rest[:first] + [l for p in order for l in blocks[p]] + rest[first:]


def datasheet(cells, results, build_dir):
    """The DC figures of every cell per corner, and the stated specs (shtick.characterise
    .specs) the tie, decap, tap and fill checks hold them to."""
    sheet = {"specs": {k: getattr(specs, k) for k in dir(specs) if k.isupper()},
             "corners": {}}
    for k, res in results.items():
        corner = C.CORNERS[k]
        sheet["corners"][corner.library] = {
            name: {key: r[key] for key in ("kind", "pins", "leakage", "supply_cap_pf",
                                             "tie_dc", "min_pulse_width", "node_cap_pf",
                                             "end_cap_pf", "toggles_at", "netlist") if key in r}
            | {"area_um2": round(_area(build_dir, name), 6)}
            for name, r in res.items()}
    return sheet


def write(cells, results, build_dir, out_dir, library=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    limits = slew_limits(results)
    for k, res in results.items():
        corner = C.CORNERS[k]
        p = out_dir / f"{corner.library}.lib"
        p.write_text(liberty_text(cells, res, build_dir, corner, limits, library))
        paths.append(p)
    (out_dir / "shtick_hv_datasheet.json").write_text(
        json.dumps(datasheet(cells, results, build_dir), indent=1, sort_keys=True) + "\n")
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m shtick.views.liberty")
    ap.add_argument("build_dir")
    ap.add_argument("cdl")
    ap.add_argument("out_dir")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (cores)")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--library", default=None,
                    help="library name prefix instead of shtick_hv (cells not yet in the "
                    "main library, e.g. shtick_hv_extra)")
    args = ap.parse_args(argv)
    args.jobs = args.jobs or workers()
    from shtick.characterise import fsm
    fsm.JOBS = max(1, args.jobs // len(args.corners.split(",")))       # inside one cell
    cells = parse_cdl(args.cdl)
    t0 = time.monotonic()
    results = characterise_library(args.cdl, args.build_dir, args.corners.split(","),
                                   args.jobs)
    wall = time.monotonic() - t0
    save({"wall_s": round(wall, 1), "workers": args.jobs,
          "netlist": NETLIST_SOURCE,
          "results": results},
         Path(args.build_dir) / "characterise.json")
    for p in write(cells, results, args.build_dir, args.out_dir, args.library):
        print(p)
    print(f"characterised {len(cells)} cells x {len(results)} corners in {wall:.1f} s "
          f"on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
