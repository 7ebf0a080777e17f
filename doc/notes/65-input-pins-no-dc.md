# Input pins had no DC level in RUN

In the design review of the signed-off channel (W3), the ac bench with the sensor as 2 pF in series with each pin read the pins at 0.28 V 200 us after wake and at 0.53 V after 0.6 s at fast_hot, still rising 0.37 V/s. The settle drift passed, because it watched only the summing and shunt nodes.

**Cause.** In RUN the input gates join each pin to its Cin plates and to nothing else. The specification's sensor is a differential capacitor, so junction leakage alone set the level of the pins and plates. The bench's 10 kohm sensor tied the pins to 0.9 V and hid this.

**Fix.** in_switch holds each pin-side plate near vsum_ref with a back-to-back pair of diode-connected NMOS (W 0.42 um, L 4 um, XM23 to XM26). In RUN the pin follows its plate through the closed gate, which conducts well near vsum_ref at every corner because its NMOS has its body on the pin and more than 1 V of gate-source voltage there. Each pin is also precharged to vsum_ref by two series NMOS (W 0.42 um, L 8 um, XM27 to XM30) while precharge is high, which takes about 3 us against the pair's seconds. The pins were added to the settle-drift nets, and the ac and noise benches take `--sensor series` (benches/fixture.spice, sensor_series).

## Results

All figures below come from the schematic leaves with the extracted OTA, 20 pA into each summing node and nominal devices unless samples are named. The settled pins with the series-capacitor sensor are given in the following table (ac_sensor bench, runs pins_acs_tt, pins_acs_sc and pins_acs_fh).

| corner | pin_cm_v | pin_cm_op_v | pin_drift_mv | pin_diff_mv | pin_highpass_hz | phase_25k_deg |
|---|---|---|---|---|---|---|
| tt | 0.521 | 0.516 | 0.10 | 0.001 | 0.140 | -0.601 |
| slow_cold | 0.470 | 0.463 | 0.11 | 0.000 | 0.127 | -0.632 |
| fast_hot | 0.552 | 0.533 | 0.55 | -0.001 | 0.241 | -0.555 |

Three mismatch samples at each of slow_cold and fast_hot (runs pins_acs_mc_slow_cold and pins_acs_mc_fast_hot) read pin_cm_v from 0.469 to 0.552 V, pin_diff_mv from -0.59 to 1.03 mV, pin_highpass_hz at most 0.245 Hz and phase_25k_deg from -0.638 to -0.532 deg. With the 10 kohm sensor the pins stay at 0.900 V with no measurable drift at every corner.

Near zero bias the pairs are high-valued, so the pins approach their DC level slowly. At the end of the 0.6 s settle at fast_hot they are still 19 mV above the level that .op finds (pin_cm_op_v) and move 0.55 mV over the last 20 ms, inside the 2 mV drift limit. The pins are therefore not part of op_match_mv, and their .op level is printed beside it.

ngspice places gmin (1 pS) across every junction, and several junctions sit on each pin and plate. The stage-two deck of each ac_sensor run was run again with gmin at 1 fS (runs pins_gmin_fh, pins_gmin_sc and pins_gmin_tt). The pin band edge then fell from 0.241 to 0.132 Hz at fast_hot, and below the sweep's 10 mHz at tt and slow_cold. The pins' .op level rose to 0.640, 0.604 and 0.562 V at fast_hot, tt and slow_cold. The benches' pin_highpass_hz is therefore an upper bound, and their pin level moves by about 0.1 V with gmin. Every level seen lies inside the 0.4 V to vdd - 0.4 V range in which the series gates stay under 807 ohm.

The input-referred noise at 8 kHz is given in the following table, in nV/rtHz referred to the input pins (noise and noise_sensor benches). The runs without the pairs used the in_switch of the channel before this change, with the 10 kohm sensor only, since the series-capacitor sensor leaves the pins with no DC level there.

| corner | sensor | noise_8k_nv with the pairs | without | noise_8k_input_bias_nv |
|---|---|---|---|---|
| tt | 10 kohm | 36.028 | 36.028 | 0.033 |
| slow_cold | 10 kohm | 32.599 | 32.599 | 0.004 |
| fast_hot | 10 kohm | 38.560 | 38.560 | 0.092 |
| tt | series 2 pF | 31.660 | not run | 0.006 |
| slow_cold | series 2 pF | 28.084 | not run | 0.0003 |
| fast_hot | series 2 pF | 34.512 | not run | 0.121 |

The runs with the pairs are pins_noise_tt, pins_noise_sc, pins_noise_fh, pins_noises_tt, pins_noises_sc and pins_noises_fh, and those without are pins_noise_tt_without, pins_base_noise_sc and pins_noise_fast_hot_without.

The other figures with the 10 kohm sensor are compared with the channel before this change in the following table (channel, ac and idle benches, runs pins_chan_*, pins_ac_tt, pins_ac_sc2, pins_ac_fh and pins_idle_* against pins_base_*).

| figure | tt | slow_cold | fast_hot | before, tt / slow_cold / fast_hot |
|---|---|---|---|---|
| wake_us | 124 | 124 | 124 | 124 / 124 / 124 |
| gain_25k | 9.9201 | 9.9283 | 9.9078 | 9.9201 / 9.9283 / 9.9078 |
| idd_ma | 0.5693 | 0.4216 | 0.7503 | 0.5693 / 0.4216 / 0.7503 |
| release_offset_mv | 1.198 | 1.897 | 1.614 | 1.209 / 1.900 / 1.626 |
| phase_25k_deg | -0.6015 | -0.6575 | -0.5552 | -0.6015 / -0.6575 / -0.5552 |
| ipd_ua | 0.00741 | not run | 0.3928 | 0.00742 / not run / 0.3928 |

In power-down precharge is high and vsum_ref is at vss, so the pins rest at vss through XM27 to XM30. The idle bench's 10 kohm sensor at 0.9 V then drives current into vsum_ref, which lifts the summing nodes to 7.9 mV at fast_hot (sum_off_v, against 0 before). The supply current does not change, and a capacitive sensor draws no such current.
