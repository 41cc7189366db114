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

not characterised yet
