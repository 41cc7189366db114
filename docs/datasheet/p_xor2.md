# p_xor2

Role: dynamic logic. Size 8.64 x 5.88 um (18 sites), area 50.80 um2.

![p_xor2 layout](p_xor2.png)

## Pins

| pin | direction |
|---|---|
| Y | output |
| DP | inout |
| A | input |
| AN | input |
| B | input |
| BN | input |
| CLKB | input |
| VDD | power |
| VSS | ground |

## Function

p-type domino gate. Precharge while CLKB = 1: DP = 0, Y = 1. Evaluate while CLKB = 0: DP flips (and Y becomes 0) when (!AN&!B)|(!A&!BN); the inputs must be monotonic during evaluate (at rest = 1, active = 0), dual-rail pairs A/AN, B/BN complementary once they arrive.
DP is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | AN | B | BN | Y |
|---|---|---|---|---|
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) |
|---|---|---|---|---|
| CLKB -> Y | falling_edge | fall | 0.7103 | 1.084 |
| CLKB -> Y | clear | rise | 0.3708 | 0.5254 |
| A -> Y | combinational | fall | 0.6657 | 0.987 |
| AN -> Y | combinational | fall | 0.6692 | 0.9926 |
| B -> Y | combinational | fall | 0.6926 | 1.046 |
| BN -> Y | combinational | fall | 0.6893 | 1.041 |
| A (to CLKB) | setup_rising | fall | 1.908 | 2.093 |
| A (to CLKB) | hold_rising | fall | -1.67 | -1.816 |
| AN (to CLKB) | setup_rising | fall | 1.909 | 2.095 |
| AN (to CLKB) | hold_rising | fall | -1.673 | -1.821 |
| B (to CLKB) | setup_rising | fall | 1.683 | 1.946 |
| B (to CLKB) | hold_rising | fall | -1.426 | -1.605 |
| BN (to CLKB) | setup_rising | fall | 1.682 | 1.943 |
| BN (to CLKB) | hold_rising | fall | -1.423 | -1.599 |
| CLKB | min_pulse_width_high | - | 0.5569 | 0.82 |
| CLKB | min_pulse_width_low | - | 0.8643 | 1.32 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear the precharge edge (docs/dynamic-views.md).
