# fill_x4

Role: fill. Size 1.92 x 5.88 um (4 sites), area 11.29 um2.

![fill_x4 layout](fill_x4.png)

## Pins

| pin | direction |
|---|---|
| VDD | power |
| VSS | ground |

## Delays

No timing arcs.
