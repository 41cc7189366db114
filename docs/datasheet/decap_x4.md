# decap_x4

Role: logic. Size 4.32 x 5.88 um (9 sites), area 25.40 um2.

![decap_x4 layout](decap_x4.png)

## Pins

| pin | direction |
|---|---|
| VDD | power |
| VSS | ground |

## Delays

No timing arcs.
