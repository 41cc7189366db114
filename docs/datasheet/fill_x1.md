# fill_x1

Role: fill. Size 0.48 x 5.88 um (1 sites), area 2.82 um2.

![fill_x1 layout](fill_x1.png)

## Pins

| pin | direction |
|---|---|
| VDD | power |
| VSS | ground |

## Delays

No timing arcs.
