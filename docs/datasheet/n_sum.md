# n_sum

Role: dynamic logic. Size 11.52 x 5.88 um (24 sites), area 67.74 um2.

![n_sum layout](n_sum.png)

## Pins

| pin | direction |
|---|---|
| SN | output |
| DN | inout |
| A | input |
| AN | input |
| B | input |
| BN | input |
| C | input |
| CN | input |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

n-type domino gate. Precharge while CLK = 0: DN = 1, SN = 0. Evaluate while CLK = 1: DN flips (and SN becomes 1) when (AN&BN&CN)|(AN&B&C)|(A&BN&C)|(A&B&CN); the inputs must be monotonic during evaluate (at rest = 0, active = 1), dual-rail pairs A/AN, B/BN, C/CN complementary once they arrive.
DN is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | AN | B | BN | C | CN | SN |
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
| CLK -> SN | rising_edge | rise | 0.3968 | 0.6208 | 0.2778 |
| CLK -> SN | clear | fall | 0.5022 | 0.7071 | 0.3944 |
| A -> SN | combinational | rise | 0.3655 | 0.5442 | 0.2621 |
| AN -> SN | combinational | rise | 0.3668 | 0.546 | 0.2629 |
| B -> SN | combinational | rise | 0.389 | 0.5899 | 0.2758 |
| BN -> SN | combinational | rise | 0.3915 | 0.5939 | 0.2777 |
| C -> SN | combinational | rise | 0.3936 | 0.6106 | 0.2738 |
| CN -> SN | combinational | rise | 0.3886 | 0.6032 | 0.2701 |
| A (to CLK) | setup_falling | rise | 0.5868 | 0.8476 | 0.4368 |
| A (to CLK) | hold_falling | rise | -0.4588 | -0.6217 | -0.3508 |
| AN (to CLK) | setup_falling | rise | 0.5869 | 0.8479 | 0.4368 |
| AN (to CLK) | hold_falling | rise | -0.4593 | -0.6225 | -0.3511 |
| B (to CLK) | setup_falling | rise | 0.5244 | 0.8456 | 0.3782 |
| B (to CLK) | hold_falling | rise | -0.3636 | -0.5697 | -0.2524 |
| BN (to CLK) | setup_falling | rise | 0.5247 | 0.8463 | 0.3784 |
| BN (to CLK) | hold_falling | rise | -0.3622 | -0.5679 | -0.2515 |
| C (to CLK) | setup_falling | rise | 0.4573 | 0.769 | 0.2644 |
| C (to CLK) | hold_falling | rise | -0.2668 | -0.5169 | -0.1528 |
| CN (to CLK) | setup_falling | rise | 0.4565 | 0.7671 | 0.2639 |
| CN (to CLK) | hold_falling | rise | -0.2647 | -0.514 | -0.1511 |
| CLK | min_pulse_width_high | - | 0.5762 | 0.9036 | 0.4016 |
| CLK | min_pulse_width_low | - | 0.6255 | 0.8933 | 0.4851 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
