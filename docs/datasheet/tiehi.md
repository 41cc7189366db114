# tiehi

Role: logic. Size 2.88 x 5.88 um (6 sites), area 16.93 um2.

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
