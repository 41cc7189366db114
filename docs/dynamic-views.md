# Views of the clocked dynamic cells

The domino gates of `cells/dynamic.cdl` (n-type: precharge PMOS on CLK, NMOS evaluate
network; p-type: precharge NMOS on CLKB, PMOS evaluate network, active-low inputs) and the
FCR switch get the same views as the row cells (LEF, Liberty at tt, ss and ff, Verilog,
datasheets), written by the same generators. What a cell is (which pin is its clock, which
level precharges, which inputs form dual-rail pairs, when it fires) is read from its
transistors by `shtick/views/domino.py`, never typed per cell.

## Liberty: a latch that its clock resets to the precharge level

Each domino gate is written as

    latch (IQ, IQN) { enable : "CLK"; data_in : "<Y in evaluate>"; clear : "!CLK"; }    /* n-type */
    latch (IQ, IQN) { enable : "!CLKB"; data_in : "<Y in evaluate>"; preset : "CLKB"; } /* p-type */

with the output `function : "IQ"` and `<Y in evaluate>` the output's value while the clock
holds evaluate, read from the transistors (`Domino.latch_data`) as a sum of products over
every data vector: for an n-type gate its evaluate condition (`(A&B)`, `(AN&B)|(A&BN)`), for
a p-type gate the complement of its active-low condition (p_and2 fires on `(!AN&!BN)`, so
`(BN)|(AN)`). Either way it is positive in every input in the circuit's sense: an n-type
input rising raises Y, a p-type input falling lowers Y. The precharge takes Y to 0 in an
n-type gate (`clear`) and to 1 in a p-type gate (`preset`). The timing groups are:

| group | from | Liberty | meaning |
|---|---|---|---|
| evaluate | CLK / CLKB | `rising_edge` (n) / `falling_edge` (p), fired edge only | output after the clock opens evaluate with the inputs already there |
| precharge | CLK / CLKB | `clear` (n) / `preset` (p), positive unate, the other edge | output back to its precharge level |
| data | each data input | `combinational`, positive unate, fired edge only | the transparent D -> Q arc: the input's active edge (n rising, p falling) during evaluate |
| setup / hold | each data input to the clock | `setup_falling`/`hold_falling` (n), `setup_rising`/`hold_rising` (p), the input's active edge | the closing edge of evaluate |
| pulse widths | clock pin | `min_pulse_width_high` / `_low` | evaluate and precharge must each complete |

The edges OpenSTA 3.1 builds from it (`report_edges`, from every pin of one instance of
every domino cell, at every corner: `tests/test_domino_sta_edges.py` with
`shtick/views/sta_edges.py`, which also checks each delay against the table's entry):

| arc | n-type (n_and2) | p-type (p_and2) |
|---|---|---|
| data | A ^ -> Y ^, "Latch D to Q" | AN v -> Y v, "Latch D to Q" |
| evaluate | CLK ^ -> Y ^, "Latch En to Q" | CLKB v -> Y v, "Latch En to Q" |
| precharge | CLK v -> Y v, "Reg Set/Clr" | CLKB ^ -> Y ^, "Reg Set/Clr" |

Why this form:

- It is a form OpenSTA times as the circuit behaves (`../shared/kit-notes.md`, checked
  again by `tests/test_dynamic_function.py::test_opensta_times_a_domino_chain_as_latches`
  and `tests/test_domino_sta_edges.py`): a chain of domino gates becomes latch-to-latch
  paths with time borrowing through the evaluate phase, zipper chains included (an n-type
  output through an inverter into a p-type input: the path through the p-type gate starts
  with the time it borrowed), and the clock does not propagate through the outputs
  (`is_clock` is 0 on every Y), so CTS builds no trees on them. Written as combinational
  logic with CLK in the function, the clock would propagate through every output.
- The latch holds the output itself, not the dynamic node: OpenSTA takes a latch D -> Q
  arc's input edge from the input's sense in `data_in` (positive: the output's edge,
  negative: the other), whatever the group's `timing_sense`, and does not look through an
  IQN output. Written as the node (`data_in : "(!AN&!BN)"`, `function : "IQN"`), p_and2 got
  AN rising -> Y falling and no arc for the falling AN that the previous stage delivers, so
  no path through a p-type gate was timed. Likewise OpenSTA builds a `clear` arc for a
  falling output only (its `cell_fall` table) and a `preset` arc for a rising one only: a
  p-type precharge raises Y, so it is a preset (a clear with a `cell_rise` table gives no
  edge at all).
- The precharge edge is a clear / preset, not a `falling_edge` arc: OpenSTA takes a
  `falling_edge` arc from the enable of a positive latch as a second enable edge and warns
  (`latch enable falling_edge is inconsistent with ... setup_falling check`, measured). A
  reset is also what the circuit does: while the clock is at its precharge level the
  output is forced to its precharge level whatever the data.
- OpenSTA times preset and clear arcs only when `sta_preset_clear_arcs_enabled` is 1 (the
  name in OpenSTA 3.1; `report_edges` shows the arc "Disabled by
  sta_preset_clear_arcs_enabled" otherwise). `demo/sta.tcl` sets it, so the hold check of a
  flip-flop that captures a domino output sees the output's return to its precharge level.
  Without it the precharge edge is not timed, and what bounds it is the clock pin's pulse
  width of the precharge phase (`min_pulse_width_low` n-type, `min_pulse_width_high`
  p-type), which OpenSTA checks by default (`report_check_types -min_pulse_width`): it is
  measured from the same clock edge to the output back within 10 % of its precharge level,
  at the reference point (0.3 ns clock slew, 20 fF), so it is never shorter than the
  precharge arc's 50 % delay there (`shtick.views.sta_edges.precharge_bound_problems`, held
  for every domino cell at every corner by `tests/test_domino_sta_edges.py`). That bound
  holds at the reference load only: a domino output loaded well above 20 fF can return
  later than the pulse width (the precharge tables say how much), and neither check makes
  that load's precharge delay fit the precharge phase.
- Only the fired edge exists on the evaluate and data arcs: a domino output moves once per
  evaluate phase, from its precharge level, and inputs only move from rest to active
  (monotonic). The data arcs are positive unate (an n-type input rising raises Y; a p-type
  input falling lowers Y).
- "Inputs stable before the evaluate edge": for these footed gates an input may arrive at
  any time during evaluate (that is the data arc and the latch's borrowing), but it must
  arrive early enough that the evaluation completes before the closing edge (setup) and the
  next cycle's data must not arrive before the close (hold). An input returning to rest
  must do so during precharge: it is driven by the previous domino stage, whose own
  precharge arc and `min_pulse_width` of the precharge phase bound that (above). A check of
  an input against the opening edge cannot be written: OpenSTA rejects a setup check on the
  enable edge of a latch (same warning as above).

What the numbers mean (`shtick/characterise/dynamic.py`, Magic-extracted netlists with
parasitic C, ngspice at tt 3.3 V 25 C and ss 3.0 V 125 C):

- clock and data arcs: 7 x 7 tables over slew and load, as the row cells. Each entry is
  the worst case of its arc, as a timer reads a Liberty delay: a clock-arc point is
  simulated under every data vector that fires the gate (held through precharge and
  evaluate), a data-arc point under every side vector that sensitises its input (the other
  inputs' levels for which the input going active fires a gate that had not fired, a
  dual-rail partner at rest), and each table (delay, transition, internal energy) holds the
  largest of them at each point, on its own: neighbouring entries, or the delay and the
  transition of one point, may come from different vectors. No one vector is the slowest
  everywhere: a p-type OR or carry evaluates much slower with one branch conducting than
  with every input active (a PMOS branch alone drives less current than two in parallel,
  and the first vector in counting order is, for active-low inputs, the one with every
  input active); the precharge is slowest with every input active (more internal nodes
  tied to the dynamic node); a carry input's data arc depends on whether it fires through
  the top or the bottom of its stack, and which is slower changes with the slew. The
  vectors come from the transistors (`Domino.fire_vectors`, `Domino.side_vectors`; every
  one, none typed per cell) and are listed per cell in build/lib/characterise.json
  (`vectors`);
- setup: the least (closing clock edge 50 % - data 50 %) for which the output still
  reaches 90 % of its evaluate swing (at a 20 fF load) before the precharge takes it back;
  hold: the least (data 50 % - closing clock edge 50 %) for which next-cycle data leaves no
  glitch above 10 % of the swing on the output. Both by bisection inside ngspice, reported
  at the passing end of the final bracket (the bisection stops at 1/64 of its starting
  bracket, under 32 ps at the tables' first point); 2 x 2 tables over data slew x clock
  slew (0.05 and 1.8 ns), small so that every input of the library fits the 10-minute
  2-core budget.
  Each point is bisected at one side vector of its input, the worst for its check by the
  data arcs just measured at that data slew and the reference load
  (`dynamic.constraint_vector`): setup at the slowest (largest delay + transition: the
  data must arrive earliest), hold at the fastest (least delay: next-cycle data reaches
  the output soonest). Negative hold values are normal for footed gates (the footer turns
  off with the clock);
- min_pulse_width: evaluate = clock edge 50 % to the output at 90 % of its evaluate swing;
  precharge = clock edge 50 % to the output back within 10 % and the dynamic node within 10 %
  of its precharge level (the reference point: 0.3 ns clock slew, 20 fF load); the largest
  over the firing vectors;
- pin capacitance: charge drawn by the pin's edges at the reference point (mid slew, 20 fF),
  the largest over the vectors of its arc (the clock: the firing vectors; a data pin: its
  side vectors); the dynamic-node pin: small-signal capacitance at 1 MHz in precharge (what
  the FCR switch sees);
- internal power: the arcs' supply energy minus the load's C V^2, per point the largest
  over the same vectors as the delays (a pessimistic figure: for a vector that draws less,
  a power tool adding it per toggle over-estimates the energy); the clock pin carries its
  own energy for the cycles in which the gate does not fire (`when : "!(<fire>)"`),
  measured with every data input at rest (that one vector: the other vectors that do not
  fire the gate are not simulated for it). That energy is negative on one clock edge and
  positive on the other (the edge couples charge into nodes tied to VDD and takes it
  back); their sum per cycle is what a power tool adds;
- leakage: an operating point per (clock, data) state, started from the switch-level state
  (a node held only by its keeper has a false mid-rail DC solution otherwise).

The dynamic-node pin (DN / DP) is `direction : inout` with a capacitance and no timing: it
exists only so that the FCR switch can reach the node.

How the tables are checked (`tests/test_dynamic_function.py`, `tests/test_gates_char.py`,
`tests/test_domino_vectors.py`): the clock arcs of every domino gate are simulated again
off the grid (the row cells' point, inside a table cell), under every vector that fires
the gate whatever vectors the characterisation used, and each table interpolated there
must lie within 10 % of the largest of them (`dynamic.domino_resim_check`), so a table
written from a faster vector fails (a copy of the Liberty whose p_carry evaluate table holds
its fastest vector is refused).

## The FCR switch

No function and no timing arcs: its gate (CLKB) is an input with its capacitance, its ends
(NN, NP) are inouts with their small-signal capacitance (switch off), and its leakage is
given for CLKB low (ends at VDD and 0) and high (ends at VDD/2). It decides no logic value;
it only shortens the precharge of the node it feeds and saves energy (reports/fcr.md).

## How CI holds the sequential entries

The setup, hold and pulse-width entries of every clocked cell (domino gates, TSPC
flip-flops, the divide-by-2, the 2/3 cell) are measured again in every CI run by an
independent bench, `shtick/characterise/sequential_check.py`
(`tests/test_sequential_constraints.py`), which shares no code with the characterisation
benches: its own decks, start (power-up, no operating point), brackets, bisections and pass
criteria, on the session's extracted cells at tt, ss and ff. Constraints at the tables'
first point (0.05 ns data and clock slew, 20 fF on every output); a flip-flop's or state
machine's trial passes when every output the capture moves crosses 50 % by 1.1 x its
CLK -> output delay measured with the data 5 ns early, and every output ends within 10 % of
its rail; a domino gate's by the meanings above. A table may lie below the bench's figure
by 4 ps + 2 x its resolution + 10 % (an optimistic table is a fault: a halved setup of
16 ps fails), and above it by 32 ps more (the characterisation's final bracket, below and
above). `reports/compare.md`'s flip-flop setup figures are this bench's, beside the
tables'. The tables' other points (the datasheet pages show the last) are held by the
comparison with a fresh characterisation (every cell but tspc_div23, tt, ss and ff), not by
this bench: run at every point it disagrees with the characteriser at slow clock edges by
40-70 ps in five ss entries (the unmet list's independent-bench-every-point).

## Verilog

The domino modules model the dynamic node as a reg: set to its precharge level while the
clock is at its precharge level, flipped (once) while the clock is at its evaluate level and
the evaluate condition holds, held otherwise (the keeper); the output is its complement and
the node drives the DN / DP pin. Specify blocks name the Liberty arcs with their edges,
the circuit's as OpenSTA builds them (n-type: `(posedge CLK => (Y : 1'b1))` evaluate,
`(negedge CLK => (Y : 1'b0))` precharge, `(posedge A => (Y : A))` data; p-type:
`(negedge CLKB => (Y : 1'b0))`, `(posedge CLKB => (Y : 1'b1))`, `(negedge AN => (Y : AN))`),
`$setuphold` to the closing edge and `$width` of both phases.
The FCR module has its ports and no drivers (documented in the module).

## LEF

The same writer as the row cells. Clock pins (CLK, CLKB, and the FCR switch's gate) are
`USE CLOCK`; the DN / DP pins are `DIRECTION INOUT`, on Metal1 like every pin.

## The TSPC flip-flops (cells/tspc.cdl)

What a flip-flop is comes from its transistors too (`shtick/views/tspc.py`): a cell with
`*.DYNAMIC` nodes and one output is a flip-flop when exactly one input, with one of its
edges, makes the switch-level model an edge-triggered register (after two cycles the
output is a 0/1 function of the data at the last edge only, whatever came before, and no
data change moves it while the clock sits at either level). The next-state function is
read the same way (`D`, `(D&RN)`). No cell name is used.

Liberty: `ff (IQ, IQN) { clocked_on : "CLK"; next_state : "<from the transistors>"; }`,
`Q` with `function : "IQ"`, one `rising_edge` CLK -> Q arc (cell_rise/fall, transitions,
7 x 7 clock slew x load), `setup_rising` / `hold_rising` on every data input (rise and
fall constraints, 2 x 2 data slew x clock slew), `min_pulse_width_high/_low` on CLK, the
clock pin's own energy per edge when the stored value does not change (`when` Q and the
next state agree), the data pins' energy with the clock low, and leakage per state.
Verilog: a reg loaded at `posedge CLK`, `(posedge CLK => (Q : <next>))`, `$setup`/`$hold`
of each data input and `$width` of both levels.

How the numbers are measured (`shtick/characterise/flop.py`, Magic-extracted netlist,
ngspice, tt and ss):

- CLK -> Q: a first edge stores the old value (its high phase long enough for Q to settle
  into the load), the data changes early in the low phase, then the measured edge; delay
  50 % -> 50 % (negative where Q crosses before the clock does: a slow clock edge), slew
  20-80 %; internal energy of the edge minus C V^2 on a rising Q. Each edge's window opens
  0.05 ns before its own ramp starts, after every earlier clock and data edge has ended (the
  bench refuses a window that would not), and runs to the next clock edge; the step is
  capped at 20 ps, which the energy of a heavily loaded edge needs
  (tests/test_clock_to_q.py holds the tables' corners against a bench of its own).
- setup / hold: bisection of the data edge against the clock edge inside ngspice. A trial
  passes when Q has crossed 50 % towards the value it must capture by the nominal CLK -> Q
  plus 10 % of it (counted from the start of the clock ramp: the 50 % delay is negative for
  a 1.8 ns clock edge at tt) and ends within 10 % of that rail: a pushout above 10 % or a
  wrong capture fails. Both ends of every bracket must have been seen to pass and fail.
  The bisection stops at 1/128 of its starting bracket (about 20 ps at the tables' first
  point) and reports the passing end, so a table lies above its boundary by up to that.
- min_pulse_width: bisection of the clock's high (low) time at the library's mid-low
  clock slew; a capture must still complete. With these cells every drawable pulse (ramps
  touching) already captures, so the figure is that smallest pulse plus the final bracket
  (1/128 of a bracket of about 3.5 ns: 0.2277 ns at tt for a 0.2 ns pulse).
- leakage: per (CLK, data) state, the power the cell dissipates two microseconds after its
  clock stopped in that state (`shtick/characterise/stopped.py`): on the extracted netlist,
  six active edges at 200 MHz (0.05 ns edges, 5 fF on the outputs) with the data at the
  state's vector, the clock left at the state's level for 2 us, then an operating point
  with every node of the cell set to the level the transient left it at; the power all
  the sources deliver there is the devices' dissipation (the transient integrated by
  Gear's method, so that a node a conducting device holds ends the hold at its level, not
  ringing about it; each node source behind an ohm in the operating point, and its
  sources' currents balanced to 1 % of the figure). Nothing is held against the
  cell: a node that holds charge drifts as the cell's own leakage moves it, and a stage
  it drives may conduct part way. Neither a DC operating point (it puts such a node where
  its leakages balance, mid-rail) nor one with those nodes held at their switch-level
  values (it fights the cell where charge sharing gives two joined nodes different values:
  about a milliwatt) is the cell's state; the supply's own average at that time is not a
  leakage either (charge the clock pumped above VDD flows back into it: negative in many
  states).

## The divide-by-2 (cells/divider.cdl): a toggle flip-flop with a clock-slew limit

`tspc_div2` has one input (its clock) and two outputs (Q and QN = !Q), so the D flip-flop's
reading ("the output after two cycles is a function of the data alone") does not fit it.
`shtick/views/tspc.py` reads a flip-flop as a one-bit register instead: every state the
switch-level model reaches holds its outputs against the data with the clock at either
level; one output (the first in pin order that decides the others) is the state IQ and each
other output is IQ or IQN; and the state after an active edge is a 0/1 function of the data
and IQ, the same whatever the history. The D flip-flops read as before (`(D)`,
`(D&RN)`: IQ drops out); `tspc_div2` reads as `next_state : "(!IQ)"`, Q = IQ, QN = IQN.
`tests/test_div2_views.py` checks at switch level that it toggles (from every seed, Q
flips at each rising edge, holds otherwise, QN = !Q) and that a copy whose first stage
reads Q instead of qb does not.

Liberty: `ff (IQ, IQN) { clocked_on : "CLK"; next_state : "(!IQ)"; }`, Q and QN each with a
`rising_edge` CLK arc (non_unate), no setup/hold (no data input), `min_pulse_width_high/_low`
on CLK, leakage per (CLK, Q) state (as the D flip-flops', after six and after seven active
edges: one run for each stored value), the idle (falling) CLK edge's own energy on the CLK pin,
the active edge's energy on the Q arc only (one edge switches both outputs).

The TSPC toggle stops toggling when its clock edges are slow (both clock phases then
overlap in the stages). `shtick/characterise/toggle.py` measures where: at every slew of the
library grid, on the extracted cell at the grid's smallest and largest load, two warm-up
cycles and four cycles at that slew must flip Q at every rising edge and hold it at every
falling one, every output settled within 10 % of a rail at each sample. The cell's limit is
the largest grid slew up to which it toggles at every corner characterised together (tt and
ss); the Liberty writes it as `max_transition` on CLK and its tables over the slews up to it
only (a table `index_1` overrides the template's), so OpenSTA reports a slower clock as a
max_slew violation on that pin instead of extrapolating. Nothing about it is typed: the
grid is the library's, the verdicts are in `lib/shtick_hv_datasheet.json` (`toggles_at`),
and `tests/test_div2_views.py` re-simulates the claimed slew (and catches a copy of the
Liberty claiming the next one).

How its arcs are measured: its state at the start of a run is unknown (no input sets it), so
each run clocks it twice after the warm-up and reads, per active edge, the output's level
before the edge (which says whether it rose or fell there), the delay 50 % -> 50 % and the
20-80 % transition. CLK -> QN is characterised with Q at the grid's smallest load (QN is
driven from Q). Pulse widths: bisection of the clock's high (low) time with two pulses per
trial, both output edges must complete.

## The 2/3 divider cell (tspc_div23 in cells/divider.cdl): state bits read from transistors

`shtick/views/fsm.py` reads a clocked cell with several state bits: the clock is the input
with which every reached state holds its outputs; the state bits are the smallest set of
`*.DYNAMIC` nodes that keep their value from one active edge to the next whatever the data
does, decide every output (CLKOUT = IQN_qbA, MODOUT = IQN_qbC) and decide their own next
values (qbA and qbC for tspc_div23). `tests/test_div23_fsm.py` holds its next-state
functions against the cell's description.

Its views (classified `fsm` by `shtick.views.domino.classify`, after the flip-flop and domino
readings fail) are written from the same state machine; nothing names the cell:

- Liberty: `statetable ("CLK P MODIN", "qbA qbC")` whose internal nodes are the state
  bits (the cell's own nets) and whose rows are the next-state table of the reached states
  (`R` rows) plus `~R ... : N N`; each output a `state_function` of one node
  (`CLKOUT "!qbA"`, `MODOUT "!qbC"`); `rising_edge` CLK -> CLKOUT and CLK -> MODOUT arcs
  (non_unate, delay and transition over clock slew x load up to the measured clock-slew
  limit, `max_transition` on CLK as for the divide-by-2); `setup_rising`/`hold_rising` of P
  and MODIN (rise and fall, 2 x 2 data slew x clock slew, explicit indices); both pulse
  widths; pin capacitances; leakage per pin condition (CLK, P, MODIN, CLKOUT, MODOUT: the
  mean of the reached states that share it). No internal power. OpenSTA 3.1 reads it
  without a warning (several `ff` groups that name each other's state do not: it warns
  `next_state references unknown port` for a state defined later), and times a chain with
  `create_generated_clock` on CLKOUT: the CLK -> CLKOUT arc is in the next cell's clock
  path, MODOUT -> MODIN is a setup/hold path between the two clocks
  (`tests/test_div23_views.py`).
- Verilog: one reg per state bit (`iq_qbA`...), all loaded at `posedge CLK` with the
  next-state functions, outputs `not`/`buf` of them, specify with the CLK -> output paths,
  `$setup`/`$hold` of P and MODIN and `$width` of both levels. The regs start at x (no reset).
- The bench (`shtick/characterise/fsm.py`): the cell has no reset, so every run starts with
  two cycles and the state machine's shortest synchronising word (a data-vector sequence
  that takes every reached state to one state; e.g. P=0 MODIN=1, then P=1 MODIN=0 for tspc_div23),
  after which every sample is predicted. The clock-slew limit is the largest grid slew up
  to which every (P, MODIN) vector, three cycles each, follows the prediction at the
  smallest and largest load; arcs use the shortest vector sequence in which the output
  rises and then falls; setup/hold bisect the input's edge against the first edge at which
  it decides the state observably (the outputs differ within three edges); a trial passes
  when every later sample agrees and the output edges at the capturing and the next edge
  are within the flip-flops' 10 % pushout. Pulse widths bisect the clock's high (low) time
  over a constant vector. Leakage per reached state, clock level and data vector: the
  flip-flops' stopped-clock dissipation (above), the state reached by the prefix and the
  shortest vector sequence into it, through the state's own data vector at the last edge
  where a reached state leads there with it, else with the state's data set 2 ns after the
  last clock edge, once the cell has settled (sooner, the change races the edge: tspc_div23
  at tt with the clock high, P falling and MODIN rising, dissipates 134 pW with the data
  moved 0.15 ns after the edge, 61.9 pW from 0.5 ns on); the Liberty condition's figure is
  the mean of the states that share it. The netlist is the Magic-extracted cell when the
  build dir holds it, else the schematic; the datasheet says which.

The cell is in the library (cells/divider.cdl is listed), so `make liberty verilog lef
datasheets` characterise it on its extracted netlist like every other cell.
