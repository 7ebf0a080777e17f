# CMFB margin read 7 to 17 deg low

**Cause.** The loop bench took the output common-mode loop gain from the tracking of the outputs against vocm, which assumes the loop senses the output common mode itself. The CMFB senses it through its divider, whose ratio is 1 at DC but only 0.73 to 0.92 above about 100 kHz, where the MIM capacitors across the resistors meet the sense pair's gate.

**Fix.** The loop gain is taken at the CMFB amplifier's own inputs, T = cms / (vocm - cms), with the test current injected at vocm. The summing-node common-mode loop is read the same way at stab_cm's inputs.
