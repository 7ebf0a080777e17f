# Input pins had no DC level in RUN

In the design review of the signed-off channel (W3), the ac bench with the sensor as 2 pF in series with each pin read the pins at 0.28 V 200 us after wake and at 0.53 V after 0.6 s at fast_hot, still rising 0.37 V/s. The settle drift passed, because it watched only the summing and shunt nodes.

**Cause.** In RUN the input gates join each pin to its Cin plates and to nothing else. The specification's sensor is a differential capacitor, so junction leakage alone set the level of the pins and plates. The bench's 10 kohm sensor tied the pins to 0.9 V and hid this.

**Fix.** in_switch holds each pin-side plate near vsum_ref with a back-to-back pair of diode-connected NMOS (W 0.42 um, L 4 um, XM23 to XM26). In RUN the pin follows its plate through the closed gate, which conducts well near vsum_ref at every corner because its NMOS has its body on the pin and more than 1 V of gate-source voltage there. Each pin is also precharged to vsum_ref by two series NMOS (W 0.42 um, L 8 um, XM27 to XM30) while precharge is high, so RUN starts with the pins at vsum_ref instead of waiting seconds to minutes for the pairs. The pins were added to the settle-drift nets, and the ac and noise benches take `--sensor series` (benches/fixture.spice, sensor_series).

## Results

All figures below come from the schematic leaves with the extracted OTA, gmin at 1 fS, 20 pA into each summing node and nominal devices unless samples are named. The pins with the series-capacitor sensor are given in the following table (ac_sensor bench, runs pins_acs3_tt, pins_acs3_sc and pins_acs3_fh). pin_cm_v is read at the end of the 0.6 s settle and pin_cm_op_v at the .op built on it, where .ac runs.

| corner | pin_cm_v | pin_cm_op_v | pin_drift_mv | pin_diff_mv | pin_highpass_hz | phase_25k_deg |
|---|---|---|---|---|---|---|
| tt | 0.527 | 0.604 | 0.041 | 0.000 | 0.0043 | -0.601 |
| slow_cold | 0.474 | 0.553 | 0.006 | -0.001 | 0.00035 | -0.637 |
| fast_hot | 0.589 | 0.641 | 0.42 | 0.001 | 0.133 | -0.555 |

Three mismatch samples at each of slow_cold and fast_hot (runs pins_acs3_mc_slow_cold and pins_acs3_mc_fast_hot) read pin_cm_op_v from 0.554 to 0.641 V, pin_diff_mv from -10.4 to 1.6 mV, pin_highpass_hz at most 0.1335 Hz and phase_25k_deg from -0.643 to -0.532 deg. With the 10 kohm sensor the pins stay at 0.900 V with no measurable drift at every corner.

Near zero bias the pairs are very high-valued, so after the precharge the pins approach their DC level with the time constant of the pin band edge, about 37 s at tt, 460 s at slow_cold and 1.2 s at fast_hot. At the end of the settle they therefore still lie 52 to 79 mV below the .op level while moving less than 0.5 mV over the last 20 ms, inside the 2 mV drift limit. Both levels lie inside the 0.4 V to vdd - 0.4 V range in which the series gates stay under 807 ohm, and the pins are kept out of op_match_mv, since the phase at 25 kHz is not sensitive to their level.

The input-referred noise at 8 kHz is given in the following table, in nV/rtHz referred to the input pins (noise and noise_sensor benches). The runs without the pairs used the in_switch of the channel before this change, with the 10 kohm sensor only, since the series-capacitor sensor leaves the pins with no DC level there.

| corner | sensor | noise_8k_nv with the pairs | without | noise_8k_input_bias_nv |
|---|---|---|---|---|
| tt | 10 kohm | 36.351 | 36.351 | 0.033 |
| slow_cold | 10 kohm | 32.918 | 32.918 | 0.004 |
| fast_hot | 10 kohm | 38.815 | 38.815 | 0.092 |
| tt | series 2 pF | 32.031 | not run | 0.002 |
| slow_cold | series 2 pF | 28.455 | not run | 0.0003 |
| fast_hot | series 2 pF | 34.801 | not run | 0.117 |

The runs with the pairs are pins_noise3_tt, pins_noise3_sc, pins_noise3_fh, pins_noises3_tt, pins_noises3_sc and pins_noises2_fh, and those without are pins_base3_noise_tt, pins_base3_noise_sc and pins_base3_noise_fh.

The other figures with the 10 kohm sensor are compared with the channel before this change in the following table (channel, ac and idle benches, runs pins_chan3_*, pins_ac3_*, pins_idle3_fh against pins_base3_chan_*, pins_base3_ac_* and pins_base3_idle_fh).

| figure | tt | slow_cold | fast_hot | before, tt / slow_cold / fast_hot |
|---|---|---|---|---|
| wake_us | 124 | 124 | 124 | 124 / 124 / 124 |
| gain_25k | 9.9201 | 9.9283 | 9.9078 | 9.9201 / 9.9283 / 9.9078 |
| idd_ma | 0.5693 | 0.4216 | 0.7503 | 0.5693 / 0.4216 / 0.7503 |
| release_offset_mv | 1.199 | 1.896 | 1.615 | 1.210 / 1.900 / 1.627 |
| phase_25k_deg | -0.6013 | -0.6623 | -0.5551 | -0.6013 / -0.6623 / -0.5551 |
| ipd_ua | not run | not run | 0.3918 | not run / not run / 0.3918 |

In power-down precharge is high and vsum_ref is at vss, so the pins rest at vss through XM27 to XM30. The idle bench's 10 kohm sensor at 0.9 V then drives current into vsum_ref, which lifts the summing nodes to 7.9 mV at fast_hot (sum_off_v, against 0 before). The supply current does not change, and a capacitive sensor draws no such current.
