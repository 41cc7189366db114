# The shtick_hv row template (`tech/sg13g2_hv.toml`)

Every number in the template is a choice of ours. Every rule value (spacings, enclosures,
widths) is read at run time from the kit: `sg13g2_tech_default.json`, the values written in
`sg13g2_maximal.drc` (e.g. the DigiBnd NWell relaxations `NW.c1.dig`), `sg13g2.lyp` for layer
numbers and the tech LEF for routing pitches and the 0.005 um grid. `shtick/tech/frame.py`
derives the row from both and refuses, naming the rule, a template the rules cannot meet.

| choice | value | why |
|---|---|---|
| row height | 14 Metal1 tracks = 5.88 um | lowest height that keeps four channel tracks and useful hv widths (NMOS fingers up to 1.465 um, PMOS up to 1.855 um); below the 6.8 and 7.14 um thick-oxide rows that exist for this kit |
| site | 1 Metal2 pitch = 0.48 x 5.88 um (`shtick_hv_site`) | cell widths on the vertical Metal2 tracks, which OpenROAD routes through site centres |
| Metal1 rails | 1 track (0.42 um) wide, centred on the row edges | shared by abutting (and flipped) rows |
| channel tracks | Metal1 tracks 5, 6, 7, 8 | all in-cell horizontal routing and every signal pin; each line is wide enough to hold a Via1 (V1.a + 2 V1.c) |
| stage-first placement | cells of >= 3 stages | a stage is a group of devices joined by a non-rail diffusion; a TSPC flip-flop's four stages, placed one after another in signal order, route in four tracks where the fewest-break Euler orders interleave their outputs and wall the channel off. Fewer-stage cells keep the fewest-break orders (shared diffusion between stages) |
| poly bars | only when Metal1 alone cannot route a cell | a gate net's columns may be joined by one thin (Gat.a) poly bar at its own height in the channel, passing under other nets' Metal1 |
| bypass layouts | only for stage-first cells whose stages drive each other in a loop (a divider's feedback) | the loop's net must run back across a stage whose nets wall the channel off. These cells are laid out first with a bypass track over each row: the row's track nearest the channel whose line keeps M1.b from a signal's single contact at the channel side of the Activ (computed from the kit's Cnt/M1 rules; track 3 over the NMOS, 10 over the PMOS). Rail diffusions carry only the contacts that fit between the rail side of their Activ and that line (a full strip where none fits, which blocks the bypass there). A non-pin net may run on a bypass track, reaching its gates by a Metal1 drop to a poly contact at the channel's edge track (poly never enters a row), or split at one of its diffusion terminals into a bypass line and a channel line (dogleg). The stages' orientations are ranked by a beam search: a stage ending on a net that gates a later stage, starting on one that gates an earlier stage, and neighbouring stages sharing a gate net at their facing columns score. Only when a bypass layout routes neither plainly nor with poly bars may a pin net run on a bypass track too (a divider's CLK and CLKOUT, which gate stages all along the cell): its gates take their Metal1 drops as above, and the pin is a short line on the channel's edge track through one of those drops, so the pin stays on a channel track. A bypass candidate is first checked once with every option kind and no pin windows; one whose channel cannot hold its nets even so is not tried at its other slides. Every other cell never sees a bypass layout |
| Metal2 stubs and trunks | only when no column order routes on Metal1 and poly alone (the plan's last family) | a stub: a net that is neither a pin nor dynamic may reach one or two of its diffusions by Metal2: one contact, a Metal1 bar to the nearest Metal2 track, Via1, Metal2 on that track to the net's channel line, Via1. It passes over other nets' Metal1 where a Metal1 stub would cut their lines (transmission gates whose P and N gates cross, an XOR's inverted inputs). A trunk: a net that is not dynamic leaves the Metal1 tracks: each terminal is lifted where it is (a diffusion by one contact, a gate run by its poly contact on the channel track nearest the trunk; a Metal1 bar to the nearest Metal2 track, Via1), a drop on that Metal2 track runs to the trunk, a horizontal Metal2 line at the height of a Metal1 track, at least half of Metal2's spacing from the cell's edges; a pin on a trunk keeps a short Metal1 line on a channel track over its window and one more Metal2 track, where a Via1 and a drop join it to the trunk. Each Via1 has Metal2's endcap (M2.c1) along its Metal2, Metal2 its minimum area (M2.d). Every pin's window of Metal2 access tracks is kept free of all Metal2 (its own trunk's too) from its line up to the cell's top edge or down to its bottom edge, so each access point has its way out; the LEF carries the cell's Metal2 (and Via1) as obstructions; our deck counts an access point only when its Metal2 pad keeps Metal2 spacing from other nets' Metal2 and its track is free up or down to the cell's edge. A dynamic node never leaves Metal1 and poly. The family's routing takes CP-SAT's first clean solution (no presolve, no probing: its models are wide and shallow), offers a pin its trunk only when it does not route without, and routes each column order at its first slide only |
| pins | horizontal Metal1 on a channel track, >= 2 Metal2 access points | the line spans two Metal2 track crossings with Via1 endcap room (V1.c1) |
| NWell edge | midway between the NMOS and PMOS Activ | keeps NW.c1.dig / NW.d1.dig; the PMOS Activ stays NW.c1 from the row's top edge |
| pSD edge | midway between NMOS and PMOS gates | pSD.i1 (0.40 around PFET gates) and pSD.j1 (0.40 from NFET gates) |
| ThickGateOx | the whole cell box | every device is 3.3 V; abutting cells merge (TGO.e) |
| DigiBnd | the whole cell box (used) | the kit's layout rules say DigiBnd encloses digital library layout; inside it the hv NWell rules relax (NW.c1.dig 0.31 instead of 0.62), which the 5.88 um row needs |
| cell edges (left, right) | self-contained | every Activ keeps max(TGO.a, pSD.c, NW.c1.dig, Act.b/2) from the cell's left/right edge, so any neighbour in the row and any row end is clean |
| rail edges (VSS, VDD) | self-contained: a budget of shares (`shtick/tech/frame.py`, `rail_budget`) | rows flipped to share a rail put any cell across it from any other, at any site offset: a tap's substrate tie across the VSS edge from a logic cell's NFET gates, two taps corner to corner. Every kit rule that spans the edge is split into two shares, one kept by each cell from its own edge, so two cells meet clean whichever they are. At the VSS edge every layer keeps away: pSD half of pSD.b (the pSD of a tap across keeps the other half), and whatever pSD.j1 and pSD.d leave beyond the NMOS Activ; NFET gates and N+ Activ the rest of pSD.j1 (at least half of Gat.b1) and pSD.d; NWell half of NW.b; Activ and GatPoly half of Act.b and Gat.b. At the VDD edge pSD and NWell cover the cell's whole width to the edge, at least pSD.a and NW.a deep (legal alone at the top row), and merge with the cell's across whatever it is; N+ Activ keeps pSD.d1 beyond that pSD; Activ and GatPoly keep half of Act.b and Gat.b. Only the tap's layers reach into another cell's share: its substrate tie's pSD starts at pSD's VSS share (the tie pSD.c inside it), and it covers its VDD edge with a strip of pSD (deeper where the strip alone would fall below pSD.k) with its N+ tie pSD.d1 below. Our deck checks every cell against the budget (`rail_edges`); the build's abutment array puts every cell across each rail from the netlist's own tap, and every tap across each rail from fill with taps corner to corner beside it, in the build's one kit DRC run |
| taps | separate tap cell (2 sites), cells are tapless | tap holds a P+ substrate tie under VSS and an N+ NWell tie under VDD, each within the rail-edge budget; place taps so that no Activ is farther than LU.a / LU.b (20 um) from one: at most 2 x LU.a between taps, at any x in each row (the rail-edge budget lets a tap face any cell or tap across a rail) |
| gate length | 0.45 um for every device (`devices.l`), unless its CDL line gives a longer one up to 2.0 um (`devices.l_max`) | 0.45 is the NFET minimum (Gat.a3); one length keeps P and N gates of a net in one straight poly rectangle. A longer gate is for a keeper whose K (eq. 18 of "PNS-FCR: Flexible Charge Recycling Dynamic Circuit Technique for Low-Power Microprocessors", Section IV-A) needs a W/L below that of a contacted minimum-width device (the p-type cells' NMOS keepers: W 0.30 um, L 1.46 / 1.95 um, `cells/dynamic.cdl`): one long device in one column instead of a stack of minimum devices over 2-3 columns. A length off the grid, below `devices.l` or above `devices.l_max` is refused naming cell, line and rule |
| long-gate columns | a column is as long as its longest gate; a shorter gate in it sits centred | only cells with a longer gate: the long finger, alone in its column, may move into a column that holds only a finger of the other row (its own row's order and diffusion sharing unchanged; a finger between the same two nets may trade places with it first), so the other row's length is not left empty. Each finger keeps its own straight poly rectangle; the router reaches a long gate from the channel through a row-length poly strip at its centre. Candidates are tried narrowest first, fewest gate-less diffusion columns next; every other cell is planned exactly as before |
| folded stacks | a series stack whose devices need F fingers is laid out as F parallel copies of the stack | `shtick/topology/fold.py`: a finger inside a stack would make the trail revisit every internal node once per finger, turning each internal node and gate into a cell-long net; each copy keeps its internal nodes to itself. LVS compares with the folded schematic, proved equal to the netlist by split-gate reduction. When the copies do not route, the netlist as written with each device's fingers side by side (one poly run per device) is tried, then both with bypass tracks over the rows |
| every order of small rows | rows of at most 4 fingers (`[plan] exhaustive_fingers`), at most 40000 pairs of row orders (`exhaustive_pairs`, a count that keeps the search to seconds) | the Euler-trail candidates can miss the narrowest order (a NAND2 at x2, its stack folded into two copies: 5.28 um where 4.32 um routes). Such rows are also searched in every order, each finger either way round (`placement.columns.every_candidate`); orders narrower than every ranked candidate are tried first, those of the ranked candidates' least width after them, so a cell whose least-width ranked candidate routes keeps its plan. `make bench` sets every cell of at most 6 devices against the narrowest order an exhaustive search routes (reports/plan_effort.md) |
| plan work bound | `[plan]`: 5000 layouts looked at, 150 routed, CP-SAT deterministic time 20 in all, per cell | counts, never seconds, so a refusal is the same on every machine. Before any layout of a column order is routed, two cheap tests judge the order once (neither a slide nor extra width changes their answer): channel density (the nets that can only run in the channel, pins and nets gated in both rows, need no more tracks at any point than the channel has) and one relaxed solve (every option kind, no pin windows, bare lines, no cell edges). What each library and corpus cell uses of it: reports/plan_effort.md (`make bench`) |
| supply | 3.3 V | thick-oxide devices |
| fill | 1, 2, 4 sites | row filler |
| no-kit-copy tolerance | 2 manufacturing-grid steps (10 nm, `kit_copy.tolerance_grid_steps`) | `shtick/verify/kit_copy.py` compares our cells with every kit standard cell under all 8 orientations; Activ, GatPoly and Metal1 whose edges lie within this of a kit cell's count as a copy, so a kit cell mirrored, moved, or with a shape nudged by 5 nm is still caught |

Why tapless cells: ties in every cell would widen every cell by a tie's Activ and its NWell
enclosures; a row needs a tie only every 2 x LU.a. The kit's DRC and LVS judge each cell
between two tap cells, as a row holds it, and the kit's DRC judges every cell in the abutment
array, across each rail from taps and from its own mirror image.

Why no gate on a rail: a gate tied straight to VDD or VSS is refused (a tie cell provides the
level); the tie cells and the decap use a diode-connected or cross-coupled device instead.

Why plans are the same on every machine: the channel router's CP-SAT solves are limited by
CP-SAT's deterministic time (a count of work done), with one worker and a fixed seed; a
wall-clock limit (30 x longer) only stops a hung solve. A limit in seconds made the plan of a
cell whose solves reach it (tspc_div23) depend on how busy the machine was.

