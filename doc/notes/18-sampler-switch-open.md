# Output loops lost their margin with the sampling switch open

With the ADC's sampling switch open the main loop kept 37 to 45 deg of margin and the output common-mode loop 27 to 48 deg, and the closed loop peaked 3.4 dB at 15 MHz at tt.

**Cause.** The single-stage OTA is compensated by its load. Without the 5 pF sampler each output carries only about 1.3 pF, so both unity-gain frequencies rose about five times, onto the folding-node pole (the L = 8 um NMOS cascodes put about 6.6 pF on each folding node) and the vcmfb pole (the large gates of the CMFB sources). A block bench that left 1.3 pF behind the sampler's 1 kohm hid it.

**Fix.** NMOS cascodes of L = 4 um, smaller CMFB sources (W = 16 um, L = 1 um), twice the CMFB amplifier current and a smaller CMFB sense pair. The loop bench runs every loop with the sampler connected and with it removed, and the project's own rows hold both cases to 45 deg. With the switch open the margins are now 64 to 69 deg (main) and 71 to 75 deg (common mode) in the CI run.
