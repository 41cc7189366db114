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

not characterised yet
