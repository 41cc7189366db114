# tielo

Role: logic. Size 1.92 x 5.88 um (4 sites), area 11.29 um2.

![tielo layout](tielo.png)

## Pins

| pin | direction |
|---|---|
| L | output |
| VDD | power |
| VSS | ground |

## Function

- L = 0

## Truth table

| L |
|---|
| 0 |

## Delays

No timing arcs.
