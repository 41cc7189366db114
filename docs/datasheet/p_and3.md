# p_and3

Role: dynamic logic. Size 7.68 x 5.88 um (16 sites), area 45.16 um2.

![p_and3 layout](p_and3.png)

## Pins

| pin | direction |
|---|---|
| Y | output |
| DP | inout |
| AN | input |
| BN | input |
| CN | input |
| CLKB | input |
| VDD | power |
| VSS | ground |

## Function

p-type domino gate. Precharge while CLKB = 1: DP = 0, Y = 1. Evaluate while CLKB = 0: DP flips (and Y becomes 0) when (!AN&!BN&!CN); the inputs must be monotonic during evaluate (at rest = 1, active = 0).
DP is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| AN | BN | CN | Y |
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
| CLKB -> Y | falling_edge | fall | 0.8008 | 1.205 | 0.5823 |
| CLKB -> Y | clear | rise | 0.3825 | 0.5422 | 0.29 |
| AN -> Y | combinational | fall | 0.6952 | 1.016 | 0.5275 |
| BN -> Y | combinational | fall | 0.7557 | 1.121 | 0.5596 |
| CN -> Y | combinational | fall | 0.7998 | 1.181 | 0.5728 |
| AN (to CLKB) | setup_rising | fall | 1.806 | 1.983 | 1.704 |
| AN (to CLKB) | hold_rising | fall | -1.506 | -1.579 | -1.466 |
| BN (to CLKB) | setup_rising | fall | 1.686 | 1.952 | 1.514 |
| BN (to CLKB) | hold_rising | fall | -1.353 | -1.456 | -1.263 |
| CN (to CLKB) | setup_rising | fall | 1.494 | 1.827 | 1.39 |
| CN (to CLKB) | hold_rising | fall | -1.226 | -1.347 | -1.162 |
| CLKB | min_pulse_width_high | - | 0.5745 | 0.8452 | 0.4211 |
| CLKB | min_pulse_width_low | - | 0.9706 | 1.466 | 0.7063 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
