# p_carry

Role: dynamic logic. Size 9.60 x 5.88 um (20 sites), area 56.45 um2.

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

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) |
|---|---|---|---|---|
| CLKB -> CO | falling_edge | fall | 0.5714 | 0.8381 |
| CLKB -> CO | clear | rise | 0.4532 | 0.6357 |
| AN -> CO | combinational | fall | 0.707 | 1.056 |
| BN -> CO | combinational | fall | 0.7334 | 1.111 |
| CN -> CO | combinational | fall | 0.7274 | 1.086 |
| AN (to CLKB) | setup_rising | fall | 1.926 | 2.202 |
| AN (to CLKB) | hold_rising | fall | -1.698 | -1.821 |
| BN (to CLKB) | setup_rising | fall | 1.699 | 1.975 |
| BN (to CLKB) | hold_rising | fall | -1.451 | -1.672 |
| CN (to CLKB) | setup_rising | fall | 1.954 | 2.237 |
| CN (to CLKB) | hold_rising | fall | -1.616 | -1.777 |
| CLKB | min_pulse_width_high | - | 0.6412 | 0.9331 |
| CLKB | min_pulse_width_low | - | 0.7157 | 1.06 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
