# n_or3

Role: dynamic logic. Size 6.24 x 5.88 um (13 sites), area 36.69 um2.

![n_or3 layout](n_or3.png)

## Pins

| pin | direction |
|---|---|
| Y | output |
| DN | inout |
| A | input |
| B | input |
| C | input |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

n-type domino gate. Precharge while CLK = 0: DN = 1, Y = 0. Evaluate while CLK = 1: DN flips (and Y becomes 1) when (C)|(B)|(A); the inputs must be monotonic during evaluate (at rest = 0, active = 1).
DN is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Y | rising_edge | rise | 0.3656 | 0.5318 | 0.2788 |
| CLK -> Y | clear | fall | 0.3895 | 0.5326 | 0.3133 |
| A -> Y | combinational | rise | 0.3732 | 0.5318 | 0.285 |
| B -> Y | combinational | rise | 0.3733 | 0.532 | 0.2851 |
| C -> Y | combinational | rise | 0.3733 | 0.532 | 0.2851 |
| A (to CLK) | setup_falling | rise | 0.9166 | 1.207 | 0.8072 |
| A (to CLK) | hold_falling | rise | -0.7567 | -0.9802 | -0.7412 |
| B (to CLK) | setup_falling | rise | 0.9166 | 1.207 | 0.8072 |
| B (to CLK) | hold_falling | rise | -0.7567 | -0.9804 | -0.7412 |
| C (to CLK) | setup_falling | rise | 0.9166 | 1.207 | 0.8072 |
| C (to CLK) | hold_falling | rise | -0.7567 | -0.9804 | -0.7412 |
| CLK | min_pulse_width_high | - | 0.5423 | 0.8112 | 0.4003 |
| CLK | min_pulse_width_low | - | 0.5097 | 0.7146 | 0.4036 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
