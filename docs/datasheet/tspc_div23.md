# tspc_div23

Role: clocked state machine (2/3 divider cell). Size 20.64 x 5.88 um (43 sites), area 121.36 um2.

![tspc_div23 layout](tspc_div23.png)

## Pins

| pin | direction |
|---|---|
| CLKOUT | output |
| MODOUT | output |
| CLK | input |
| P | input |
| MODIN | input |
| VDD | power |
| VSS | ground |

## Function

Clocked state machine (read from the transistors, shtick.views.fsm): state bits qbA, qbC (the cell's own nets), all loaded at every rising edge of CLK; CLKOUT = !qbA, MODOUT = !qbC. Its inner nodes are dynamic: the clock must keep running (reports/dividers.md gives the working frequency range). It has no reset: the first state after power-up is unknown.

Next state (Liberty statetable rows, Verilog model; unreached states as 0):

- qbA' = (!IQ_qbA&IQ_qbC)|(P&IQ_qbA&!IQ_qbC)
- qbC' = (IQ_qbA)|(!MODIN&IQ_qbC)

| qbA | qbC | CLKOUT | MODOUT |
|---|---|---|---|
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 0 |

(the states the cell reaches)

## Delays

This cell was characterised on its extracted netlist.

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> CLKOUT | rising_edge | rise | 0.3259 | 0.5027 | 0.2243 |
| CLK -> CLKOUT | rising_edge | fall | 0.2677 | 0.3979 | 0.1966 |
| CLK -> MODOUT | rising_edge | rise | 0.2813 | 0.4351 | 0.1934 |
| CLK -> MODOUT | rising_edge | fall | 0.2472 | 0.3703 | 0.1798 |
| P (to CLK) | setup_rising | rise | 0.155 | 0.2121 | 0.1163 |
| P (to CLK) | setup_rising | fall | 0.1744 | 0.2744 | 0.135 |
| P (to CLK) | hold_rising | rise | -0.1355 | -0.1913 | -0.09758 |
| P (to CLK) | hold_rising | fall | -0.1355 | -0.2121 | -0.09758 |
| MODIN (to CLK) | setup_rising | rise | 0.03808 | 0.04572 | 0.04137 |
| MODIN (to CLK) | setup_rising | fall | 0.09652 | 0.1497 | 0.07884 |
| MODIN (to CLK) | hold_rising | rise | 0.0008734 | -0.004133 | -0.003907 |
| MODIN (to CLK) | hold_rising | fall | -0.07704 | -0.1289 | -0.06011 |
| CLK | min_pulse_width_high | - | 0.2 | 0.2 | 0.2 |
| CLK | min_pulse_width_low | - | 0.2 | 0.2 | 0.2 |

Delays at the middle index of each table (0.12 ns clock slew, 0.02 pF); setup and hold at the fastest data and clock slews of their tables. No internal power is given for this cell. Criteria: docs/dynamic-views.md.

## Clock slew limit

The cell follows its state machine only when its CLK edges are fast enough: max_transition on CLK is 0.3 ns (tt 3.30 V 25 C), 0.3 ns (ss 3.00 V 125 C), 0.3 ns (ff 3.60 V -40 C), and its tables stop there. It was found by simulation, not chosen: at each slew of the library grid the cell is clocked through every (P, MODIN) vector at the grid's smallest and largest load, and the limit is the largest slew up to which every sample agrees with the state machine at every corner.

| corner | 0.02 ns | 0.05 ns | 0.12 ns | 0.3 ns | 0.75 ns | 1.8 ns | 3.5 ns |
|---|---|---|---|---|---|---|---|
| shtick_hv_ff_3p60V_m40C | works | works | works | works | fails | fails | fails |
| shtick_hv_ss_3p00V_125C | works | works | works | works | works | fails | fails |
| shtick_hv_tt_3p30V_25C | works | works | works | works | fails | fails | fails |

