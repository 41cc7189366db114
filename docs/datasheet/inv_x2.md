# inv_x2

Role: logic. Size 2.88 x 5.88 um (6 sites), area 16.93 um2.

![inv_x2 layout](inv_x2.png)

## Pins

| pin | direction |
|---|---|
| Y | output |
| A | input |
| VDD | power |
| VSS | ground |

## Function

- Y = (!A)

## Truth table

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Delays

| arc | sense | tt 3.30 V 25 C rise (1ns) | tt 3.30 V 25 C fall (1ns) | ss 3.00 V 125 C rise (1ns) | ss 3.00 V 125 C fall (1ns) | ff 3.60 V -40 C rise (1ns) | ff 3.60 V -40 C fall (1ns) |
|---|---|---|---|---|---|---|---|
| A -> Y | negative_unate | 0.1678 | 0.117 | 0.2126 | 0.167 | 0.1409 | 0.08665 |

Delay at the middle index of each table (mid input slew, mid load).
