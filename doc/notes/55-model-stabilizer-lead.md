# The model's stabilizer lead at 8 kHz was four times too large

The first model bench at tt put the model's 8 kHz phase at +0.202 deg against the transistors' -0.103 deg, and its 25 kHz phase at -0.462 deg against -0.601 deg, while its gain, wake and high-pass corner agreed within 2 %.

**Cause.** The model took the stab_ota's Gm as flat. Its mirrors run at a few nA, and a .ac sweep of the circuit of the model bench's stab_ota block run at tt showed Gm at 0.88 of its DC value and -22 deg at 1 kHz, 0.44 and -61 deg at 8 kHz, and 0.26 and -123 deg at 25 kHz. The stabilizer's phase lead in the band is its crossover over the tone's frequency, scaled by the in-phase part of Gm. With Gm flat the model gave 0.39 deg of lead at 8 kHz, where the in-phase part of 0.22 leaves about 0.09 deg.

**Fix.** rtl/model.sv lags the stabilizer current by one pole, F_STAB, by the trapezoidal rule. The model bench reads the stab_ota's Gm at 8 kHz in the same block run and sets F_STAB so that the lag's in-phase part matches it (4.2 kHz at tt). In the model bench (`signoff sim signoff/petacap.toml model --corner CORNER -j 1`) the 8 kHz phase then agrees within 0.01 deg at the three corners. One pole cannot reach the -123 deg of the real Gm at 25 kHz, so the model's 25 kHz phase stays 0.02 to 0.04 deg above the transistors'. The lag moved the model's high-pass corner at tt from 41.0 to 40.9 Hz, against 40.2 Hz on transistors.
