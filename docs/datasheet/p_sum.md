# p_sum

Role: dynamic logic. Size 12.48 x 5.88 um (26 sites), area 73.38 um2.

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

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLKB -> S | falling_edge | fall | 0.8942 | 1.348 | 0.6392 |
| CLKB -> S | preset | rise | 0.4071 | 0.5748 | 0.3107 |
| A -> S | combinational | fall | 0.7068 | 1.035 | 0.5358 |
| AN -> S | combinational | fall | 0.7041 | 1.029 | 0.5335 |
| B -> S | combinational | fall | 0.844 | 1.245 | 0.6081 |
| BN -> S | combinational | fall | 0.8376 | 1.233 | 0.6021 |
| C -> S | combinational | fall | 0.8985 | 1.31 | 0.6261 |
| CN -> S | combinational | fall | 0.8875 | 1.296 | 0.6197 |
| A (to CLKB) | setup_rising | fall | 1.815 | 1.996 | 1.711 |
| A (to CLKB) | hold_rising | fall | -1.496 | -1.549 | -1.477 |
| AN (to CLKB) | setup_rising | fall | 1.814 | 1.993 | 1.71 |
| AN (to CLKB) | hold_rising | fall | -1.494 | -1.546 | -1.477 |
| B (to CLKB) | setup_rising | fall | 1.716 | 2.003 | 1.6 |
| B (to CLKB) | hold_rising | fall | -1.409 | -1.536 | -1.287 |
| BN (to CLKB) | setup_rising | fall | 1.712 | 1.995 | 1.598 |
| BN (to CLKB) | hold_rising | fall | -1.403 | -1.528 | -1.285 |
| C (to CLKB) | setup_rising | fall | 1.598 | 1.88 | 1.41 |
| C (to CLKB) | hold_rising | fall | -1.286 | -1.449 | -1.191 |
| CN (to CLKB) | setup_rising | fall | 1.594 | 1.874 | 1.408 |
| CN (to CLKB) | hold_rising | fall | -1.282 | -1.444 | -1.19 |
| CLKB | min_pulse_width_high | - | 0.6034 | 0.8847 | 0.4445 |
| CLKB | min_pulse_width_low | - | 1.069 | 1.619 | 0.7668 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
