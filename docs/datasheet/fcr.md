# fcr

Role: charge-recycling switch. Size 2.88 x 5.88 um (6 sites), area 16.93 um2.

![fcr layout](fcr.png)

## Pins

| pin | direction |
|---|---|
| NN | inout |
| NP | inout |
| CLKB | input |
| VDD | power |
| VSS | ground |

## Function

FCR switch: while CLKB = 1 it joins NN and NP, the dynamic nodes of an n-type and a p-type gate, so that charge flows between them in precharge. It decides no logic value.

## Delays

No timing arcs (pins, capacitance and leakage only).
