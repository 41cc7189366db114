# n_or2

Role: dynamic logic. Size 5.28 x 5.88 um (11 sites), area 31.05 um2.

![n_or2 layout](n_or2.png)

## Pins

| pin | direction |
|---|---|
| Y | output |
| DN | inout |
| A | input |
| B | input |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

n-type domino gate. Precharge while CLK = 0: DN = 1, Y = 0. Evaluate while CLK = 1: DN flips (and Y becomes 1) when (B)|(A); the inputs must be monotonic during evaluate (at rest = 0, active = 1).
DN is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Y | rising_edge | rise | 0.3534 | 0.5132 | 0.2695 |
| CLK -> Y | clear | fall | 0.3947 | 0.5369 | 0.3189 |
| A -> Y | combinational | rise | 0.3601 | 0.5136 | 0.2745 |
| B -> Y | combinational | rise | 0.3615 | 0.5156 | 0.2757 |
| A (to CLK) | setup_falling | rise | 0.9106 | 1.131 | 0.8026 |
| A (to CLK) | hold_falling | rise | -0.7427 | -0.992 | -0.7294 |
| B (to CLK) | setup_falling | rise | 0.9109 | 1.131 | 0.8028 |
| B (to CLK) | hold_falling | rise | -0.7435 | -0.994 | -0.7299 |
| CLK | min_pulse_width_high | - | 0.5299 | 0.7922 | 0.39 |
| CLK | min_pulse_width_low | - | 0.5142 | 0.7183 | 0.4083 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
