# Noise groups missed every transistor

The first noise bench summed only the resistors into its device groups.

**Cause.** ngspice names a MOSFET's contribution onoise.m.DEVICE and its parts onoise.m.DEVICE.PART, but a resistor's onoise_r.DEVICE and onoise_r.DEVICE_PART. The parser read the second form only.

**Fix.** benches/noise.py reads both forms and keeps each device's total, and the group shares add up to the total noise in squares.
