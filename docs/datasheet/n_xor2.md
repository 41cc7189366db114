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

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Y | rising_edge | rise | 0.3383 | 0.5181 | 0.2426 |
| CLK -> Y | clear | fall | 0.4425 | 0.6095 | 0.3554 |
| A -> Y | combinational | rise | 0.3414 | 0.5049 | 0.247 |
| AN -> Y | combinational | rise | 0.3427 | 0.5068 | 0.248 |
| B -> Y | combinational | rise | 0.3358 | 0.5078 | 0.2381 |
| BN -> Y | combinational | rise | 0.3348 | 0.5064 | 0.2374 |
| A (to CLK) | setup_falling | rise | 0.6443 | 0.9068 | 0.4932 |
| A (to CLK) | hold_falling | rise | -0.5232 | -0.6821 | -0.3311 |
| AN (to CLK) | setup_falling | rise | 0.6445 | 0.9072 | 0.4933 |
| AN (to CLK) | hold_falling | rise | -0.5241 | -0.6837 | -0.3316 |
| B (to CLK) | setup_falling | rise | 0.5143 | 0.7609 | 0.373 |
| B (to CLK) | hold_falling | rise | -0.4051 | -0.6084 | -0.271 |
| BN (to CLK) | setup_falling | rise | 0.5142 | 0.7607 | 0.373 |
| BN (to CLK) | hold_falling | rise | -0.4044 | -0.6074 | -0.2706 |
| CLK | min_pulse_width_high | - | 0.5153 | 0.7984 | 0.3638 |
| CLK | min_pulse_width_low | - | 0.5637 | 0.7939 | 0.4464 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
