# buf_x2

Role: logic. Size 3.84 x 5.88 um (8 sites), area 22.58 um2.

![buf_x2 layout](buf_x2.png)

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
| A -> X | positive_unate | 0.2344 | 0.2761 | 0.3318 | 0.3676 | 0.1781 | 0.224 |

Delay at the middle index of each table (mid input slew, mid load).
