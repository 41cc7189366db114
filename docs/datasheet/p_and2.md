# p_and2

Role: dynamic logic. Size 7.20 x 5.88 um (15 sites), area 42.34 um2.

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

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) |
|---|---|---|---|---|
| CLKB -> Y | falling_edge | fall | 0.6914 | 1.052 |
| CLKB -> Y | clear | rise | 0.3639 | 0.5162 |
| AN -> Y | combinational | fall | 0.6639 | 0.9836 |
| BN -> Y | combinational | fall | 0.686 | 1.035 |
| AN (to CLKB) | setup_rising | fall | 1.906 | 2.091 |
| AN (to CLKB) | hold_rising | fall | -1.668 | -1.812 |
| BN (to CLKB) | setup_rising | fall | 1.68 | 1.941 |
| BN (to CLKB) | hold_rising | fall | -1.421 | -1.649 |
| CLKB | min_pulse_width_high | - | 0.5499 | 0.81 |
| CLKB | min_pulse_width_low | - | 0.8452 | 1.287 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
