# p_or2

Role: dynamic logic. Size 5.76 x 5.88 um (12 sites), area 33.87 um2.

![p_or2 layout](p_or2.png)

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

p-type domino gate. Precharge while CLKB = 1: DP = 0, Y = 1. Evaluate while CLKB = 0: DP flips (and Y becomes 0) when (!BN)|(!AN); the inputs must be monotonic during evaluate (at rest = 1, active = 0).
DP is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| AN | BN | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLKB -> Y | falling_edge | fall | 0.6152 | 0.9066 | 0.4672 |
| CLKB -> Y | preset | rise | 0.3572 | 0.5114 | 0.2669 |
| AN -> Y | combinational | fall | 0.6012 | 0.8691 | 0.4618 |
| BN -> Y | combinational | fall | 0.5999 | 0.8669 | 0.4609 |
| AN (to CLKB) | setup_rising | fall | 1.852 | 2.012 | 1.754 |
| AN (to CLKB) | hold_rising | fall | -1.586 | -1.688 | -1.555 |
| BN (to CLKB) | setup_rising | fall | 1.851 | 2.011 | 1.754 |
| BN (to CLKB) | hold_rising | fall | -1.585 | -1.685 | -1.554 |
| CLKB | min_pulse_width_high | - | 0.5428 | 0.8053 | 0.3935 |
| CLKB | min_pulse_width_low | - | 0.7635 | 1.136 | 0.5769 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
