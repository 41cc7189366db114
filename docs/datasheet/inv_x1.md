# inv_x1

Role: logic. Size 1.92 x 5.88 um (4 sites), area 11.29 um2.

![inv_x1 layout](inv_x1.png)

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
| A -> Y | negative_unate | 0.2357 | 0.1805 | 0.3052 | 0.2448 | 0.192 | 0.1395 |

Delay at the middle index of each table (mid input slew, mid load).
