# PMOS cascode gate below 0 V at slow_cold

vbpc was needed below 0 V at slow_cold with L = 1 um PMOS cascodes.

**Cause.** The cascodes' Vsg at ss and -40 C left no room for the top sources' Vsd.

**Fix.** The PMOS cascodes use L = 0.5 um with 1 um fingers.
