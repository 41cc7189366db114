# p_sum

Role: dynamic logic. Size 12.96 x 5.88 um (27 sites), area 76.20 um2.

![p_sum layout](p_sum.png)

## Pins

| pin | direction |
|---|---|
| S | output |
| DP | inout |
| A | input |
| AN | input |
| B | input |
| BN | input |
| C | input |
| CN | input |
| CLKB | input |
| VDD | power |
| VSS | ground |

## Function

p-type domino gate. Precharge while CLKB = 1: DP = 0, S = 1. Evaluate while CLKB = 0: DP flips (and S becomes 0) when (!AN&!BN&!CN)|(!AN&!B&!C)|(!A&!BN&!C)|(!A&!B&!CN); the inputs must be monotonic during evaluate (at rest = 1, active = 0), dual-rail pairs A/AN, B/BN, C/CN complementary once they arrive.
DP is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | AN | B | BN | C | CN | S |
|---|---|---|---|---|---|---|
| 0 | 1 | 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 | 0 | 0 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) |
|---|---|---|---|---|
| CLKB -> S | falling_edge | fall | 1.225 | 1.96 |
| CLKB -> S | clear | rise | 0.4009 | 0.5624 |
| A -> S | combinational | fall | 1.045 | 1.642 |
| AN -> S | combinational | fall | 1.044 | 1.64 |
| B -> S | combinational | fall | 1.176 | 1.858 |
| BN -> S | combinational | fall | 1.187 | 1.876 |
| C -> S | combinational | fall | 1.238 | 1.94 |
| CN -> S | combinational | fall | 1.227 | 1.925 |
| A (to CLKB) | setup_rising | fall | 2.482 | 2.909 |
| A (to CLKB) | hold_rising | fall | -2.127 | -2.323 |
| AN (to CLKB) | setup_rising | fall | 2.482 | 2.908 |
| AN (to CLKB) | hold_rising | fall | -2.125 | -2.321 |
| B (to CLKB) | setup_rising | fall | 2.376 | 2.932 |
| B (to CLKB) | hold_rising | fall | -2.077 | -2.362 |
| BN (to CLKB) | setup_rising | fall | 2.381 | 2.941 |
| BN (to CLKB) | hold_rising | fall | -2.087 | -2.379 |
| C (to CLKB) | setup_rising | fall | 2.227 | 2.778 |
| C (to CLKB) | hold_rising | fall | -1.928 | -2.255 |
| CN (to CLKB) | setup_rising | fall | 2.224 | 2.773 |
| CN (to CLKB) | hold_rising | fall | -1.922 | -2.244 |
| CLKB | min_pulse_width_high | - | 0.5892 | 0.8607 |
| CLKB | min_pulse_width_low | - | 1.408 | 2.241 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
