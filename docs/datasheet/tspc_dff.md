# tspc_dff

Role: flip-flop. Size 8.64 x 5.88 um (18 sites), area 50.80 um2.

![tspc_dff layout](tspc_dff.png)

## Pins

| pin | direction |
|---|---|
| Q | output |
| D | input |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

Edge-triggered flip-flop (TSPC): at every rising edge of CLK, Q <= (D). Its inner nodes are dynamic: the clock must keep running.

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Q | rising_edge | rise | 0.2642 | 0.4151 | 0.1671 |
| CLK -> Q | rising_edge | fall | 0.2708 | 0.4269 | 0.184 |
| D (to CLK) | setup_rising | rise | 0.1132 | 0.07546 | 0.09481 |
| D (to CLK) | setup_rising | fall | 0.772 | 0.7046 | 0.8312 |
| D (to CLK) | hold_rising | rise | 0.2377 | 0.1415 | 0.432 |
| D (to CLK) | hold_rising | fall | -0.2385 | -0.205 | -0.2239 |
| CLK | min_pulse_width_high | - | 0.2277 | 0.2301 | 0.2263 |
| CLK | min_pulse_width_low | - | 0.2277 | 0.2301 | 0.2263 |

CLK -> Q at the middle index of its tables (mid slew, mid load); setup and hold at the middle index of theirs. Criteria: docs/dynamic-views.md.
