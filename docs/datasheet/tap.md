# tap

Role: tap. Size 0.96 x 5.88 um (2 sites), area 5.64 um2.

![tap layout](tap.png)

## Pins

| pin | direction |
|---|---|
| VDD | power |
| VSS | ground |

## Delays

No timing arcs.
