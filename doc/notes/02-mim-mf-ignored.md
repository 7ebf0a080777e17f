# MIM capacitors lost their multiplier

A first stabilizer run gave a 330 Hz high-pass corner instead of about 50 Hz.

**Cause.** The kit's ngspice model of cap_mim_m3_1 reads w, l and mult only. The MF parameter that the xschem symbol writes is ignored, so a capacitor drawn as one instance with MF above 1 keeps the value of a single unit.

**Fix.** Every array is written as repeated unit instances (spice/channel.spice), and the leaves use MF = 1 only.
