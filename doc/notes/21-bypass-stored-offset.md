# Release left the sensor signal as an output offset

With a full-scale tone through wake, the differential output carried 100 to 220 mV of offset after release at 25 kHz and up to 350 mV at 8 kHz, decaying over milliseconds. At slow_cold and 8 kHz one output ran into its lower limit and the gain read 1.2 % low for the rest of the 500 us record, so wake at 8 kHz was never reached.

**Cause.** In BYPASS the boosted stabilizer high-passes the signal near 19 kHz. Release freezes whatever it had removed at that instant, which depends on the tone's amplitude and phase.

**Fix.** A new leaf, in_switch, disconnects each Cin array from its pin during OFF, BIAS and BYPASS and ties both bottom plates to the pins' own common mode, taken from a 2 x 250 kohm divider that is switched in only then. At release the series gates close about 30 ns after the pseudo-resistors' bypass opens, so the charge on Cin matches the input at that instant. The offset after release is now 0.7 to 4.6 mV in the CI run. The channel bench wakes on a full-scale tone at three release phases at 25 kHz and on a full-scale 8 kHz tone, and prints release_offset_mv and release_offset_8k_mv.
