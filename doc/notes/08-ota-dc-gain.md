# OTA DC gain of 67 dB

The first OTA reached only 67 dB and lost about 12 % of its gm.

**Cause.** The short input pair has only 14 to 25 kohm of output resistance, and the folding sinks sat near triode.

**Fix.** NMOS cascodes of L = 8 um, 3 Mohm divider resistors and wider sinks with a Vdsat of about 0.25 V. The gain is 71 dB at every corner.
