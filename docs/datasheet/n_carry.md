# n_carry

Role: dynamic logic. Size 7.68 x 5.88 um (16 sites), area 45.16 um2.

![n_carry layout](n_carry.png)

## Pins

| pin | direction |
|---|---|
| CO | output |
| DN | inout |
| A | input |
| B | input |
| C | input |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

n-type domino gate. Precharge while CLK = 0: DN = 1, CO = 0. Evaluate while CLK = 1: DN flips (and CO becomes 1) when (B&C)|(A&C)|(A&B); the inputs must be monotonic during evaluate (at rest = 0, active = 1).
DN is the dynamic node, a pin only for the FCR switch.

## Truth table (end of evaluate)

| A | B | C | CO |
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
| CLK -> CO | rising_edge | rise | 0.3753 | 0.5713 | 0.2726 |
| CLK -> CO | clear | fall | 0.5525 | 0.7787 | 0.4332 |
| A -> CO | combinational | rise | 0.37 | 0.5569 | 0.2733 |
| B -> CO | combinational | rise | 0.3542 | 0.5352 | 0.2525 |
| C -> CO | combinational | rise | 0.3759 | 0.5464 | 0.2788 |
| A (to CLK) | setup_falling | rise | 0.6462 | 0.9101 | 0.4944 |
| A (to CLK) | hold_falling | rise | -0.4055 | -0.614 | -0.2797 |
| B (to CLK) | setup_falling | rise | 0.5177 | 0.8308 | 0.3753 |
| B (to CLK) | hold_falling | rise | -0.3782 | -0.5779 | -0.2763 |
| C (to CLK) | setup_falling | rise | 0.6595 | 0.9296 | 0.504 |
| C (to CLK) | hold_falling | rise | -0.4892 | -0.6829 | -0.3965 |
| CLK | min_pulse_width_high | - | 0.5538 | 0.853 | 0.3954 |
| CLK | min_pulse_width_low | - | 0.6767 | 0.9652 | 0.5261 |

Delays at the middle index of each table (mid slew, mid load); setup and hold at the middle index of theirs (1.8 ns data and 1.8 ns clock slew). rising_edge/falling_edge is the evaluate edge, clear (n-type) or preset (p-type) the precharge edge (docs/dynamic-views.md).
