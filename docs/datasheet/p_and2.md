# p_and2

Role: dynamic logic. Size 5.76 x 5.88 um (12 sites), area 33.87 um2.

![p_and2 layout](p_and2.png)

## Pins

| pin | direction |
|---|---|
| Y | output |
| DP | inout |
| AN | input |
| BN | input |
| CLKB | input |
| VDD | power |
| VSS | ground |

## Function

p-type domino gate. Precharge while CLKB = 1: DP = 0, Y = 1. Evaluate while CLKB = 0: DP flips (and Y becomes 0) when (!AN&!BN); the inputs must be monotonic during evaluate (at rest = 1, active = 0).
DP is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| AN | BN | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLKB -> Y | falling_edge | fall | 0.6372 | 0.9492 | 0.4728 |
| CLKB -> Y | preset | rise | 0.3709 | 0.5274 | 0.2804 |
| AN -> Y | combinational | fall | 0.5988 | 0.8607 | 0.46 |
| BN -> Y | combinational | fall | 0.6244 | 0.9204 | 0.464 |
| AN (to CLKB) | setup_rising | fall | 1.687 | 1.838 | 1.596 |
| AN (to CLKB) | hold_rising | fall | -1.433 | -1.533 | -1.403 |
| BN (to CLKB) | setup_rising | fall | 1.481 | 1.7 | 1.393 |
| BN (to CLKB) | hold_rising | fall | -1.203 | -1.377 | -1.167 |
| CLKB | min_pulse_width_high | - | 0.5578 | 0.8234 | 0.4077 |
| CLKB | min_pulse_width_low | - | 0.7904 | 1.185 | 0.585 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
