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

not characterised yet
