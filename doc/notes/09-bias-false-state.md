# Bias core settled in a false state

The constant-gm core settled at 312 uA with vbpc near 0 V.

**Cause.** The core's NMOS diode was taken from a cascode drain while vbnc came from the PMOS mirror, which allowed a second operating point.

**Fix.** The core's NMOS is a plain diode. The core starts into one state from a supply ramp and from an enable edge (startup bench).
