# buf_x4

Role: logic. Size 5.28 x 5.88 um (11 sites), area 31.05 um2.

![buf_x4 layout](buf_x4.png)

## Pins

| pin | direction |
|---|---|
| X | output |
| A | input |
| VDD | power |
| VSS | ground |

## Function

- X = (A)

## Truth table

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Delays

| arc | sense | tt 3.30 V 25 C rise (1ns) | tt 3.30 V 25 C fall (1ns) | ss 3.00 V 125 C rise (1ns) | ss 3.00 V 125 C fall (1ns) | ff 3.60 V -40 C rise (1ns) | ff 3.60 V -40 C fall (1ns) |
|---|---|---|---|---|---|---|---|
| A -> X | positive_unate | 0.2752 | 0.3232 | 0.3713 | 0.4374 | 0.2188 | 0.2611 |

Delay at the middle index of each table (mid input slew, mid load).
