# p_carry

Role: dynamic logic. Size 8.16 x 5.88 um (17 sites), area 47.98 um2.

![p_carry layout](p_carry.png)

## Pins

| pin | direction |
|---|---|
| CO | output |
| DP | inout |
| AN | input |
| BN | input |
| CN | input |
| CLKB | input |
| VDD | power |
| VSS | ground |

## Function

p-type domino gate. Precharge while CLKB = 1: DP = 0, CO = 1. Evaluate while CLKB = 0: DP flips (and CO becomes 0) when (!BN&!CN)|(!AN&!CN)|(!AN&!BN); the inputs must be monotonic during evaluate (at rest = 1, active = 0).
DP is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| AN | BN | CN | CO |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLKB -> CO | falling_edge | fall | 0.7384 | 1.094 | 0.5402 |
| CLKB -> CO | preset | rise | 0.4581 | 0.6446 | 0.3559 |
| AN -> CO | combinational | fall | 0.6953 | 1.032 | 0.5255 |
| BN -> CO | combinational | fall | 0.6796 | 1.007 | 0.5014 |
| CN -> CO | combinational | fall | 0.6485 | 0.9378 | 0.496 |
| AN (to CLKB) | setup_rising | fall | 1.702 | 1.938 | 1.673 |
| AN (to CLKB) | hold_rising | fall | -1.242 | -1.402 | -1.197 |
| BN (to CLKB) | setup_rising | fall | 1.567 | 1.807 | 1.47 |
| BN (to CLKB) | hold_rising | fall | -1.219 | -1.367 | -1.179 |
| CN (to CLKB) | setup_rising | fall | 1.728 | 1.969 | 1.631 |
| CN (to CLKB) | hold_rising | fall | -1.436 | -1.483 | -1.406 |
| CLKB | min_pulse_width_high | - | 0.6476 | 0.9437 | 0.4846 |
| CLKB | min_pulse_width_low | - | 0.8942 | 1.343 | 0.6546 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
