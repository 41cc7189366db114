# tspc_dffr

Role: flip-flop. Size 9.12 x 5.88 um (19 sites), area 53.63 um2.

![tspc_dffr layout](tspc_dffr.png)

## Pins

| pin | direction |
|---|---|
| Q | output |
| D | input |
| RN | input |
| CLK | input |
| VDD | power |
| VSS | ground |

## Function

Edge-triggered flip-flop (TSPC): at every rising edge of CLK, Q <= (D&RN). Its inner nodes are dynamic: the clock must keep running.

## Delays

| arc | timing_type | edge | tt 3.30 V 25 C (ns) | ss 3.00 V 125 C (ns) | ff 3.60 V -40 C (ns) |
|---|---|---|---|---|---|
| CLK -> Q | rising_edge | rise | 0.2644 | 0.4154 | 0.1673 |
| CLK -> Q | rising_edge | fall | 0.2717 | 0.4284 | 0.1847 |
| D (to CLK) | setup_rising | rise | -0.01195 | -0.0545 | -0.03409 |
| D (to CLK) | setup_rising | fall | 0.8976 | 0.8339 | 0.958 |
| D (to CLK) | hold_rising | rise | 0.3647 | 0.2727 | 0.5578 |
| D (to CLK) | hold_rising | fall | -0.3639 | -0.3343 | -0.2886 |
| RN (to CLK) | setup_rising | rise | -0.0746 | -0.0545 | -0.09863 |
| RN (to CLK) | setup_rising | fall | 1.024 | 1.029 | 1.084 |
| RN (to CLK) | hold_rising | rise | 0.3647 | 0.2727 | 0.5578 |
| RN (to CLK) | hold_rising | fall | -0.4266 | -0.4639 | -0.3531 |
| CLK | min_pulse_width_high | - | 0.2277 | 0.2301 | 0.2263 |
| CLK | min_pulse_width_low | - | 0.2277 | 0.2301 | 0.2263 |

CLK -> Q at the middle index of its tables (mid slew, mid load); setup and hold at the middle index of theirs. Criteria: docs/dynamic-views.md.
