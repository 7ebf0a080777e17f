# Input transmission gate nearly off at mid-rail when cold

A plain transmission gate with its NMOS body at vss and its PMOS body at vdd had 32 to 37 kohm of on-resistance near 0.9 V at ss, 1.62 V and -40 C.

**Cause.** At ss and -40 C the two thresholds plus the body effect add up to more than the 1.62 V supply, so neither device conducts well at mid-rail.

**Fix.** Both series devices have their body tied to the pin and are 80 um wide, which holds the worst on-resistance to 807 ohm from 0.4 V to vdd - 0.4 V. Note for layout: the series NMOS need an isolated p-well in deep n-well, and the PMOS n-wells sit on the pins.
