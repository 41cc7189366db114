# tspc_div2

Role: flip-flop. Size 9.60 x 5.88 um (20 sites), area 56.45 um2.

![tspc_div2 layout](tspc_div2.png)

## Pins

| pin | direction |
|---|---|
| Q | output |
| QN | output |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

Toggle flip-flop (TSPC divide-by-2): its only input is its clock, and at every rising edge of CLK the state IQ becomes (!IQ) (Liberty next_state, read from the transistors); Q = IQ, QN = IQN (Q, QN run at half the clock frequency). Its inner nodes are dynamic: the clock must keep running (reports/dividers.md gives the working frequency range). The first state after power-up is unknown.

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Q | rising_edge | rise | 0.3479 | 0.5186 | 0.2525 |
| CLK -> Q | rising_edge | fall | 0.3405 | 0.5177 | 0.2452 |
| CLK -> QN | rising_edge | rise | 0.4039 | 0.6228 | 0.2843 |
| CLK -> QN | rising_edge | fall | 0.3673 | 0.5397 | 0.2743 |
| CLK | min_pulse_width_high | - | 0.2234 | 0.2703 | 0.2234 |
| CLK | min_pulse_width_low | - | 0.2234 | 0.2234 | 0.2234 |

Delays at the middle index of each table (0.12 ns clock slew, 0.02 pF). The state's energy per edge is on the Q arc; the other outputs' arcs were characterised with Q at the grid's smallest load (they are driven from it).

## Clock slew limit

The cell toggles only when its CLK edges are fast enough: max_transition on CLK is 0.3 ns (tt 3.30 V 25 C), 0.3 ns (ss 3.00 V 125 C), 0.3 ns (ff 3.60 V -40 C), and its tables stop there. It was found by simulation, not chosen: at each slew of the library grid the extracted cell is clocked for a few cycles at the grid's smallest and largest load, and the limit is the largest slew up to which it toggles cleanly at every corner.

| corner | 0.02 ns | 0.05 ns | 0.12 ns | 0.3 ns | 0.75 ns | 1.8 ns | 3.5 ns |
|---|---|---|---|---|---|---|---|
| shtick_hv_ff_3p60V_m40C | toggles | toggles | toggles | toggles | fails | fails | fails |
| shtick_hv_ss_3p00V_125C | toggles | toggles | toggles | toggles | toggles | fails | fails |
| shtick_hv_tt_3p30V_25C | toggles | toggles | toggles | toggles | toggles | fails | fails |

