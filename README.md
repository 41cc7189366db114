# shtick

A layout synthesiser for clocked dynamic cells on IHP SG13G2 thick-oxide rows
(`sg13_hv_nmos` / `sg13_hv_pmos`, 3.3 V, L = 0.45 um). Hand it a hand-written CDL netlist of
a cell and it returns a kit-clean cell: GDS (built, never committed), a JSON channel plan and a
report with the kit's DRC and LVS verdicts.

## Set-up on a fresh machine

    make        # creates .venv (ortools, networkx, numpy, klayout, liberty-parser, pytest from PyPI), builds the library
    make test   # runs every test (the kit's DRC and LVS included)

`.ci/run` runs `make test` with an empty HOME and then prints the unmet list (`make unmet`),
pass or fail. `make test` takes about 48 minutes on 2 cores (reports/ci.md, `make ci-report`:
the wall time of each test file), within the specification's 60. It first installs, from
Debian's packages, what the machine lacks of make, git, python3-venv, klayout, ngspice,
iverilog and netgen, and stops with a message naming any tool
that is still missing (magic, openroad and sta have no Debian package of the versions the
project is held to; see `../shared/kit-notes.md`). The tests never skip: a missing tool stops
the session before the first test. The kit is `ihp-sg13g2` under `$PDK_ROOT`; `$PYTHON_EXE`
(default `/opt/eda/bin/python`) is the Python with `klayout.db` for the kit's run_drc.py /
run_lvs.py.

**One setting for cores:** `JOBS` (default 2, what CI runs) sets every parallel width: cells
planned and drawn at once, the kit DRC's `--mp`, LVS, Magic and ngspice pools, the tests' own
pools. On a larger machine: `make test JOBS=8`. The session's two long simulations that read
nothing but the verified library build (the fresh characterisation and the independent
sequential bench) run beside the tests at the lowest CPU priority (`tests/background.py`),
on cores the tests leave idle; the tests that read them run last. Every ngspice run is single-threaded
(`set num_threads=1`), so results do not depend on the width.

**The kit by name:** the Makefile exports `PDK=ihp-sg13g2`. Outside make, set it yourself
(the machine's default `PDK` names another kit): shtick refuses any other `PDK`, or a
`$PDK_ROOT` without `ihp-sg13g2`, with exit 2 and a message naming the kit and where it looked.

**What is not met:** `make unmet` prints `unmet.toml`, the one list of every figure not yet
met and every item of the specification not yet built, each with its target, its measured value (read
from its report at that moment), the report and the test that will close it. A row leaves
the list only when met (tests/test_unmet.py fails while a met row stays, and when a figure
out of goal has no row).

## Use

    PDK=ihp-sg13g2 .venv/bin/shtick build NETLIST.cdl --out DIR

builds every `.SUBCKT` of the file into `DIR/CELL.gds`, `DIR/CELL.plan.json` and
`DIR/CELL.report.json` (`cell`, `width_um`, `height_um`, `area_um2`, `drc_errors` per kit rule,
`lvs_match`, the plan's search and CP-SAT work), plus `DIR/build.json`. It prints one progress
line per cell and stage on stderr (`shtick: CELL: plan: ...`, `draw`, `verify`). Exit codes:

- **0**: every cell built, DRC clean, LVS-matched, our deck clean;
- **1**: a cell is not clean, or a cell **cannot be made**: no placement and routing fits within
  the plan's work bound (template `[plan]`: layouts looked at, layouts routed, CP-SAT
  deterministic time, all counts, never seconds). The message names the cell, its line and
  what does not fit (e.g. `nets D0, D1, D2, S2N, Y meet at x = 4.2 um and need 5 channel tracks
  where 4 exist (1 track short)`), and nothing is written;
- **2**: bad input (the message names the file, line, cell and rule, and nothing is written),
  a file that is missing, not UTF-8 text or holds no `.SUBCKT` among it: refused before any
  kit run (tests/test_input_files.py).

`--no-verify` skips DRC and LVS. `--keep-going` builds every cell that can be made and lists
the others in build.json (`summary.no_plan`) with their reasons (exit 1).

**Abutment.** The build's one kit DRC run also checks an abutment array of the netlist's
cells: every cell side by side with taps as the tap policy places them, a flipped copy
below sharing VSS, and a flipped row above of taps across every cell (fill across every
tap, so taps meet corner to corner) with a second row of the cells above it, so every cell
faces taps across both rails (`summary.array_drc_errors`; `--no-array` leaves it out).
`--arrangement FILE.csv` (repeatable) adds a placement of your own to the same run: lines
`cell,x_um,y_um,orientation` under that header, (x, y) the lower-left corner of the placed
cell's box, orientation `R0`, `MX` (mirrored top to bottom: a flipped row), `MY` or `R180`;
its markers per rule are in `summary.arrangement_drc_errors` under the file's stem (exit 1
unless clean). A bad line is refused naming file, line and cell (exit 2, nothing written).
Why any cell may face any other across a rail: docs/template.md, rail edges.

**Wide devices and stacks.** A finger is at most as wide as the row's Activ allows: 1.465 um
for NMOS and 1.855 um for PMOS today (derived at run time from the kit's rules and the
template's row, docs/template.md). A wider device, or one written with `ng` > 1, is split into
fingers of equal width on the 0.005 um grid. Alone (an inverter's device) its fingers share
their diffusions side by side. In a series stack (devices of one kind joined by internal
nodes: no pin, no gate, no dynamic node) the whole stack is folded into parallel copies, each
device 1/F of its width in each of the F copies, so every internal node stays inside its copy.
LVS then compares the layout with the folded schematic (`CELL__ctx.cdl` in the build's
`work/ctx`), which the build proves equal to the netlist as written by split-gate reduction
(merge each internal node's copies, combine parallel devices: the designer's devices come
back). When the copies do not route, the netlist is laid out as written with each device's
fingers side by side, and LVS compares with the netlist as written. Either way the plan
records which (`folded` in CELL.plan.json).

**Crossing nets go over on Metal2.** When no column order routes on Metal1 and poly alone
(a transmission-gate mux whose P and N gates cross, an XOR's inverted inputs, a mirror
adder's inputs gating every column), the plan's last family offers Metal2: a net that is
neither a pin nor dynamic may reach one or two of its diffusions by a Metal2 stub on a Metal2
track, and a net that is not dynamic may leave the Metal1 tracks on a Metal2 trunk, a
horizontal Metal2 line joined to each terminal by a Via1 and a drop on its Metal2 track. A
pin on a trunk keeps a short Metal1 line on a channel track for its window of Metal2 access
points. Every pin keeps its access tracks free of all Metal2 from its line up to the cell's
top or down to its bottom; the LEF lists the cell's Metal2 and Via1 as obstructions; a
dynamic node never leaves Metal1 and poly (`metal2` in CELL.plan.json, docs/template.md).

**Port order is checked by LVS.** A cell's interface is its ports in the order its CDL's
`.SUBCKT` line states them; the Verilog module and the LEF pins carry that order. Both LVS
tools (the kit's KLayout LVS and Magic + netgen) compare the cell between two taps with a
schematic that holds the cell's subckt and a wrapper whose ports are the interface and
which instantiates the cell by position; the layout's context names its nets after the
cell's pins. A schematic whose `.SUBCKT` line lists its ports in another order wires the
wrong nets and fails LVS (tests/test_lvs_alone.py: two inputs, an input and the output, or
VDD and VSS swapped, for a static, domino, flip-flop, divider and FCR cell; so does one
device's W or L one grid step off for the kit's LVS, or just past the tolerance of netgen's
setup file).

CDL conventions: kit-style `.SUBCKT`, `*.PININFO A:I Y:O VDD:P VSS:G`, devices
`MN0 D G S B sg13_hv_nmos w=.. l=0.45u ng=..` (a longer `l`, up to the template's
`devices.l_max`, for a weak keeper); `*.DYNAMIC net ...` names dynamic nodes;
`*.ROLE tap|fill` and `*.SITES n` describe cells without logic. The LEF's pins follow
`*.PININFO`: I is DIRECTION INPUT (USE SIGNAL, or CLOCK for a clock), O OUTPUT, B INOUT, P
INOUT with USE POWER, G INOUT with USE GROUND; `make lef` checks them against the CDL text
with the LEF's geometry against the GDS (`shtick/views/lef_check.py`).

## What the Liberty holds, and where it stops

- **CI characterises the library afresh at tt, ss and ff** and requires every cell's Liberty
  group and datasheet entry to equal the committed one, every cell but the 2/3 divider cell
  tspc_div23, whose benches alone take about 700 s of one core per corner; its tables are
  re-simulated off-grid at every corner instead, and the benches below hold its constraints
  and leakage (tests/test_characterise.py; a row of the unmet list).
- **The flip-flops' CLK -> Q tables hold at their corners.** A bench of the test's own holds
  the sharpest and slowest clock edge at the lightest and heaviest load, both output edges
  (delay, transition, energy), at every corner (tests/test_clock_to_q.py).
- **Delays are worst cases.** Each domino table is the largest over the vectors that
  exercise its arc (every firing vector for the clock arcs, every sensitising side vector for
  a data arc); the off-grid re-simulation in CI picks its vectors itself
  (docs/dynamic-views.md; tests/test_domino_vectors.py).
- **OpenSTA times the circuit's edges.** Every data input of a domino gate, n- or p-type, is
  timed from its active edge to the output's fired edge, and a two-stage n -> p chain is
  timed through the p-type gate (tests/test_domino_sta_edges.py). The precharge edge is a
  `clear` (n-type) or `preset` (p-type) arc, which OpenSTA leaves untimed unless
  `sta_preset_clear_arcs_enabled` is set; what bounds it instead is the clock's
  `min_pulse_width` of the precharge phase, and that bound holds at the reference point
  (0.3 ns clock slew, 20 fF) only: at heavier loads the precharge delay can exceed it.
- **Sequential entries are held by an independent bench** (setup, hold, pulse widths of every
  clocked cell at tt, ss and ff, at the tables' first point; tests/test_sequential_constraints.py).
  A table below the bench (optimistic) is refused from a few ps off; a table above it
  (pessimistic) is allowed up to 32 ps more, the characteriser's final bisection bracket, so a
  setup or hold under about 40 ps written twice too large is not caught. The tables' other
  points, and the datasheet pages' setup and hold (the tables' last point), are held only by
  the comparison with a fresh characterisation (every cell but tspc_div23): the same bench
  run at those points disagrees with the characteriser at ss by 40 to 70 ps in five entries,
  depending on how long after a slow clock edge the outputs are judged (a row of the unmet
  list, independent-bench-every-point).
- **Leakage of the cells that keep state on dynamic nodes** (TSPC flip-flops and dividers) is
  the stopped cell's dissipation two microseconds after its clock stopped in that state
  (tests/test_state_leakage.py holds every state of the four cells, at tt, ss and ff, within
  sqrt(2) of an independent bench that reaches each state by stimuli of its own).

## Make targets

| target | what it does |
|---|---|
| `make` / `make library` | builds every cell of `cells/library.list` with the kit's DRC and LVS and our deck into `build/lib` |
| `make test` | the whole test suite (pytest), as CI runs it |
| `make reports` | rebuilds the library, characterises it, regenerates `reports/*.md` and the committed views (`lib/*.lef`, `lib/*.lib`, `lib/*.v`, `docs/datasheet/`) |
| `make lef verilog liberty datasheets` | one view each |
| `make liberty-check` | characterises every cell afresh and compares with the committed Liberty and datasheet JSON (CI does this at tt, ss and ff for every cell but tspc_div23, whose benches alone take about 700 s of one core per corner: a row of the unmet list, saying how CI holds it instead) |
| `make compare-dff` | `reports/compare.md`'s D flip-flop section alone, from the committed Liberty and fresh ngspice runs on the built flops (cycle energy, CLK->Q, the independent bench's setup: `shtick/characterise/sequential_check.py`, which CI runs on every clocked cell at tt, ss and ff) |
| `make extract magic-lvs` | Magic extraction (parasitics) and netgen LVS, a second opinion |
| `make kit-copy` | every cell against every kit standard cell, under all 8 orientations and within the template's snap tolerance (no copy) |
| `make corpus-report` | builds every netlist of the corpus (`tests/cases/corpus`: hand-written cells the library never saw) through the kit's DRC and LVS and our deck, `reports/corpus.md`; a cell that cannot be made is listed with the planner's reason |
| `make fcr-report np-area` | `reports/fcr.md` (the eq. 15 of "PNS-FCR: Flexible Charge Recycling Dynamic Circuit Technique for Low-Power Microprocessors", Section III-D, beside simulation) and `reports/np_area.md` |
| `make damage-report` | runs the damage suite and every gate's just-past and just-inside cases (`@pytest.mark.damage`, `@pytest.mark.gate`) and writes `reports/damage.md` |
| `make bench` | `reports/plan_effort.md`: the plan's effort (CPU seconds of one core, search counts, CP-SAT deterministic time) of every library and corpus cell, how long each refusal took, and each small cell's width against the narrowest order an exhaustive search routes; `reports/bench.md`: where the work of a few representative cells goes (characterisation against one ngspice process of the same points, plan + draw per cell, kit DRC/LVS per cell), as ratios from one run, and the count bounds; no test asserts on time |
| `make ci-report` | runs the tests and writes their wall times to `reports/ci.md` |
| `make unmet` | prints the list of what is not met (`unmet.toml`), measured values read from the reports |
| `make demo` | the OpenROAD demonstrator (`demo/`): place, route, merged GDS, kit DRC and LVS, OpenSTA (blocks: row cells, every library cell, the 4-bit zipper adder whose registered sum programs a 3-cell 2/3 divider chain); `DEMO_FROM=DIR` takes the cells' GDS from an existing build |
| `make demo-report` | `reports/demo.md` and the routed block's PNG, with the adder's gate-level simulation |
| `make dividers-report` | builds `cells/divider.cdl`, sweeps the TSPC dividers' input clock at tt and ss on the extracted cells, `reports/dividers.md` |

Packages: `ortools`, `networkx`, `klayout`, `liberty-parser` and `pytest` come from PyPI; every
EDA tool is the machine's own (see `../shared/kit-notes.md`).

## The pipeline (one folder per stage)

| stage | folder | what it does |
|---|---|---|
| netlist | `shtick/netlist` | strict CDL reader with errors naming cell and line |
| tech | `shtick/tech`, `tech/sg13g2_hv.toml` | kit rules read at run time (JSON + maximal deck + .lyp + tech LEF); our template; the row frame |
| topology | `shtick/topology` | fingers, stacks folded into parallel copies (with the split-gate proof), diffusion-sharing Euler trails (networkx) |
| placement | `shtick/placement` | P/N column alignment so shared gates share one straight poly; cells of many stages (TSPC) placed stage after stage |
| plan | `shtick/plan` | x positions, device shapes, CP-SAT (OR-Tools) channel routing with pin windows (Metal2 stubs and trunks for crossing nets as the last resort); channel density and a relaxed solve refuse a column order before it is routed; the work bound by count |
| draw | `shtick/draw` | KLayout Ruby macro under `klayout -b`, GDS without timestamps |
| verify | `shtick/verify` | kit DRC (batched, one run: cells between taps, the abutment array, arrangements) and kit LVS (parallel), cells between taps; our own deck `deck.rb` (pins, dynamic nodes, straight gates, the rail-edge budget); the no-kit-copy comparison (orientations, snap tolerance) |
| extract | `shtick/extract` | Magic extraction and netgen LVS |
| characterise | `shtick/characterise` | ngspice benches (cornerMOShv tt, ss and ff) on the extracted cells |
| views | `shtick/views` | LEF, Liberty, Verilog, datasheets, logic from the transistors |

See `docs/template.md` for the row and the choices behind it.
