# ngspice FFT moved the harmonics off their bins

A block THD bench read -3 dBc.

**Cause.** ngspice pads the record to a power of two, so a record of whole periods no longer fits the FFT and the harmonics spread.

**Fix.** The block bench samples exactly 4096 points over four periods. The sign-off THD is taken by tools/measure.py, which fits the fundamental and harmonics over whole periods.
