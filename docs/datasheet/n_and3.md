# n_and3

Role: dynamic logic. Size 6.24 x 5.88 um (13 sites), area 36.69 um2.

![n_and3 layout](n_and3.png)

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

n-type domino gate. Precharge while CLK = 0: DN = 1, Y = 0. Evaluate while CLK = 1: DN flips (and Y becomes 1) when (A&B&C); the inputs must be monotonic during evaluate (at rest = 0, active = 1).
DN is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | B | C | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Y | rising_edge | rise | 0.36 | 0.5623 | 0.2526 |
| CLK -> Y | clear | fall | 0.4556 | 0.6299 | 0.364 |
| A -> Y | combinational | rise | 0.3548 | 0.53 | 0.2528 |
| B -> Y | combinational | rise | 0.3606 | 0.5472 | 0.2544 |
| C -> Y | combinational | rise | 0.3572 | 0.5548 | 0.2467 |
| A (to CLK) | setup_falling | rise | 0.5827 | 0.8408 | 0.4341 |
| A (to CLK) | hold_falling | rise | -0.4354 | -0.6358 | -0.3608 |
| B (to CLK) | setup_falling | rise | 0.4601 | 0.7685 | 0.3204 |
| B (to CLK) | hold_falling | rise | -0.358 | -0.5613 | -0.248 |
| C (to CLK) | setup_falling | rise | 0.3938 | 0.6914 | 0.2085 |
| C (to CLK) | hold_falling | rise | -0.2554 | -0.46 | -0.1142 |
| CLK | min_pulse_width_high | - | 0.5386 | 0.8447 | 0.3762 |
| CLK | min_pulse_width_low | - | 0.5771 | 0.813 | 0.4545 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
