# n_and2

Role: dynamic logic. Size 5.28 x 5.88 um (11 sites), area 31.05 um2.

![n_and2 layout](n_and2.png)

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

n-type domino gate. Precharge while CLK = 0: DN = 1, Y = 0. Evaluate while CLK = 1: DN flips (and Y becomes 1) when (A&B); the inputs must be monotonic during evaluate (at rest = 0, active = 1).
DN is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Y | rising_edge | rise | 0.3282 | 0.5019 | 0.2355 |
| CLK -> Y | clear | fall | 0.4262 | 0.5828 | 0.3443 |
| A -> Y | combinational | rise | 0.3383 | 0.5008 | 0.2444 |
| B -> Y | combinational | rise | 0.3314 | 0.5015 | 0.2347 |
| A (to CLK) | setup_falling | rise | 0.643 | 0.9044 | 0.4922 |
| A (to CLK) | hold_falling | rise | -0.5159 | -0.714 | -0.3274 |
| B (to CLK) | setup_falling | rise | 0.5132 | 0.7588 | 0.3723 |
| B (to CLK) | hold_falling | rise | -0.3977 | -0.5992 | -0.2648 |
| CLK | min_pulse_width_high | - | 0.5053 | 0.7818 | 0.3572 |
| CLK | min_pulse_width_low | - | 0.5476 | 0.7658 | 0.4342 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
