# shtick

A layout synthesiser for clocked dynamic cells on IHP SG13G2 thick-oxide rows
(`sg13_hv_nmos` / `sg13_hv_pmos`, 3.3 V, L = 0.45 um). Hand it a hand-written CDL netlist of
a cell and it returns a kit-clean cell: GDS (built, never committed), a JSON channel plan and a
report with the kit's DRC and LVS verdicts.

## Set-up on a fresh machine

    make        # creates .venv (ortools, networkx, pytest from PyPI), builds the library
    make test   # runs every test (the kit's DRC and LVS included)

`.ci/run` runs `make test`. The tools (klayout, the kit under `$PDK_ROOT`, `/opt/eda/bin/python`
for the kit's run_drc.py / run_lvs.py) are those of the machine; see `../shared/kit-notes.md`.

## Use

    .venv/bin/shtick build NETLIST.cdl --out DIR

builds every `.SUBCKT` of the file into `DIR/CELL.gds`, `DIR/CELL.plan.json` and
`DIR/CELL.report.json` (`cell`, `width_um`, `height_um`, `area_um2`, `drc_errors` per kit rule,
`lvs_match`), plus `DIR/build.json`. It exits 0 only when every cell is DRC clean and
LVS-matched, 1 when one is not, and 2 on bad input (the message names the file, line, cell and
rule, and nothing is written). `--no-verify` skips DRC and LVS.

CDL conventions: kit-style `.SUBCKT`, `*.PININFO A:I Y:O VDD:P VSS:G`, devices
`MN0 D G S B sg13_hv_nmos w=.. l=0.45u ng=..` (a longer `l`, up to the template's
`devices.l_max`, for a weak keeper); `*.DYNAMIC net ...` names dynamic nodes;
`*.ROLE tap|fill` and `*.SITES n` describe cells without logic.

## Make targets

| target | what it does |
|---|---|
| `make` / `make library` | builds every cell of `cells/library.list` with the kit's DRC and LVS and our deck into `build/lib` |
| `make test` | the whole test suite (pytest), as CI runs it |
| `make reports` | rebuilds the library, characterises it, regenerates `reports/*.md` and the committed views (`lib/*.lef`, `lib/*.lib`, `lib/*.v`, `docs/datasheet/`) |
| `make lef verilog liberty datasheets` | one view each |
| `make liberty-check` | characterises every cell afresh and compares with the committed Liberty and datasheet JSON (CI does this per cell for all but the edge-triggered cells, which it holds by re-simulation) |
| `make extract magic-lvs` | Magic extraction (parasitics) and netgen LVS, a second opinion |
| `make kit-copy` | every cell against every kit standard cell, under all 8 orientations and within the template's snap tolerance (no copy) |
| `make fcr-report np-area` | `reports/fcr.md` (the paper's eq. 15 beside simulation) and `reports/np_area.md` |
| `make damage-report` | runs the damage suite and writes `reports/damage.md` |
| `make ci-report` | runs the tests and writes their wall times to `reports/ci.md` |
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
| topology | `shtick/topology` | fingers and diffusion-sharing Euler trails (networkx) |
| placement | `shtick/placement` | P/N column alignment so shared gates share one straight poly; cells of many stages (TSPC) placed stage after stage |
| plan | `shtick/plan` | x positions, device shapes, CP-SAT (OR-Tools) channel routing with pin windows |
| draw | `shtick/draw` | KLayout Ruby macro under `klayout -b`, GDS without timestamps |
| verify | `shtick/verify` | kit DRC (batched, one run) and kit LVS (parallel), cells between taps; our own deck `deck.rb`; the no-kit-copy comparison (orientations, snap tolerance) |
| extract | `shtick/extract` | Magic extraction and netgen LVS |
| characterise | `shtick/characterise` | ngspice benches (cornerMOShv tt, ss and ff) on the extracted cells |
| views | `shtick/views` | LEF, Liberty, Verilog, datasheets, logic from the transistors |

See `docs/template.md` for the row and the choices behind it.
