# fill_x2

Role: fill. Size 0.96 x 5.88 um (2 sites), area 5.64 um2.

![fill_x2 layout](fill_x2.png)

## Pins

| pin | direction |
|---|---|
| VDD | power |
| VSS | ground |

## Delays

No timing arcs.
