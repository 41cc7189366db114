# p_xor2

Role: dynamic logic. Size 7.20 x 5.88 um (15 sites), area 42.34 um2.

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

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLKB -> Y | falling_edge | fall | 0.6578 | 0.982 | 0.4844 |
| CLKB -> Y | preset | rise | 0.3781 | 0.537 | 0.2866 |
| A -> Y | combinational | fall | 0.6029 | 0.8678 | 0.4626 |
| AN -> Y | combinational | fall | 0.6045 | 0.87 | 0.4639 |
| B -> Y | combinational | fall | 0.6315 | 0.932 | 0.4685 |
| BN -> Y | combinational | fall | 0.625 | 0.9201 | 0.4651 |
| A (to CLKB) | setup_rising | fall | 1.69 | 1.842 | 1.599 |
| A (to CLKB) | hold_rising | fall | -1.437 | -1.541 | -1.406 |
| AN (to CLKB) | setup_rising | fall | 1.691 | 1.843 | 1.599 |
| AN (to CLKB) | hold_rising | fall | -1.438 | -1.544 | -1.407 |
| B (to CLKB) | setup_rising | fall | 1.484 | 1.705 | 1.396 |
| B (to CLKB) | hold_rising | fall | -1.209 | -1.34 | -1.172 |
| BN (to CLKB) | setup_rising | fall | 1.482 | 1.701 | 1.394 |
| BN (to CLKB) | hold_rising | fall | -1.205 | -1.38 | -1.169 |
| CLKB | min_pulse_width_high | - | 0.5653 | 0.8337 | 0.4139 |
| CLKB | min_pulse_width_low | - | 0.8116 | 1.22 | 0.5979 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
