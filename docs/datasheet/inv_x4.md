# inv_x4

Role: logic. Size 4.32 x 5.88 um (9 sites), area 25.40 um2.

![inv_x4 layout](inv_x4.png)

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
| A -> Y | negative_unate | 0.127 | 0.07797 | 0.1562 | 0.1181 | 0.1096 | 0.05439 |

Delay at the middle index of each table (mid input slew, mid load).
