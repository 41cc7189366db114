# tiehi

Role: logic. Size 1.92 x 5.88 um (4 sites), area 11.29 um2.

![tiehi layout](tiehi.png)

## Pins

| pin | direction |
|---|---|
| H | output |
| VDD | power |
| VSS | ground |

## Function

- H = 1

## Truth table

| H |
|---|
| 1 |

## Delays

No timing arcs.
