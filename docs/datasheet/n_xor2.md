# n_xor2

Role: dynamic logic. Size 7.20 x 5.88 um (15 sites), area 42.34 um2.

![n_xor2 layout](n_xor2.png)

## Pins

| pin | direction |
|---|---|
| Y | output |
| DN | inout |
| A | input |
| AN | input |
| B | input |
| BN | input |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

n-type domino gate. Precharge while CLK = 0: DN = 1, Y = 0. Evaluate while CLK = 1: DN flips (and Y becomes 1) when (AN&B)|(A&BN); the inputs must be monotonic during evaluate (at rest = 0, active = 1), dual-rail pairs A/AN, B/BN complementary once they arrive.
DN is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | AN | B | BN | Y |
|---|---|---|---|---|
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 0 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) |
|---|---|---|---|---|
| CLK -> Y | rising_edge | rise | 0.3382 | 0.518 |
| CLK -> Y | clear | fall | 0.4425 | 0.6094 |
| A -> Y | combinational | rise | 0.3414 | 0.5049 |
| AN -> Y | combinational | rise | 0.3427 | 0.5068 |
| B -> Y | combinational | rise | 0.3358 | 0.5078 |
| BN -> Y | combinational | rise | 0.3348 | 0.5064 |
| A (to CLK) | setup_falling | rise | 0.6443 | 0.9068 |
| A (to CLK) | hold_falling | rise | -0.5232 | -0.6821 |
| AN (to CLK) | setup_falling | rise | 0.6445 | 0.9072 |
| AN (to CLK) | hold_falling | rise | -0.5241 | -0.6837 |
| B (to CLK) | setup_falling | rise | 0.5143 | 0.7609 |
| B (to CLK) | hold_falling | rise | -0.4051 | -0.6084 |
| BN (to CLK) | setup_falling | rise | 0.5142 | 0.7607 |
| BN (to CLK) | hold_falling | rise | -0.4044 | -0.6074 |
| CLK | min_pulse_width_high | - | 0.5153 | 0.7984 |
| CLK | min_pulse_width_low | - | 0.5636 | 0.7938 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
