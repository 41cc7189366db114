# p_or3

Role: dynamic logic. Size 6.24 x 5.88 um (13 sites), area 36.69 um2.

![p_or3 layout](p_or3.png)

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

p-type domino gate. Precharge while CLKB = 1: DP = 0, Y = 1. Evaluate while CLKB = 0: DP flips (and Y becomes 0) when (!CN)|(!BN)|(!AN); the inputs must be monotonic during evaluate (at rest = 1, active = 0).
DP is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| AN | BN | CN | Y |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLKB -> Y | falling_edge | fall | 0.5252 | 0.7565 | 0.4076 |
| CLKB -> Y | clear | rise | 0.3872 | 0.5507 | 0.2938 |
| AN -> Y | combinational | fall | 0.6312 | 0.9215 | 0.4805 |
| BN -> Y | combinational | fall | 0.6272 | 0.915 | 0.4778 |
| CN -> Y | combinational | fall | 0.6255 | 0.9122 | 0.4767 |
| AN (to CLKB) | setup_rising | fall | 1.868 | 2.115 | 1.767 |
| AN (to CLKB) | hold_rising | fall | -1.611 | -1.744 | -1.574 |
| BN (to CLKB) | setup_rising | fall | 1.867 | 2.112 | 1.765 |
| BN (to CLKB) | hold_rising | fall | -1.608 | -1.738 | -1.572 |
| CN (to CLKB) | setup_rising | fall | 1.866 | 2.111 | 1.765 |
| CN (to CLKB) | hold_rising | fall | -1.607 | -1.735 | -1.572 |
| CLKB | min_pulse_width_high | - | 0.5733 | 0.8447 | 0.4204 |
| CLKB | min_pulse_width_low | - | 0.668 | 0.9765 | 0.5117 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
