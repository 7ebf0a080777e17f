# Output swing under mismatch at ff, 1.62 V and 85 C

On nominal devices the thd bench at ff, 1.62 V, 85 C read -62.7 dBc, 2.7 dB inside the specification's -60 dBc, and the design review's mismatch samples there read -59.0, -59.4 and -57.9 dBc with output offsets of +25.7, -13.7 and -14.3 mV. The deck also drove 1.185 Vpp instead of 1.2 Vpp.

**Cause.** The saturation voltages at ff, 85 C are the largest of any corner, and at 1.62 V the stack has the least supply to share among them. bias_gen's cascode references gave the top sources and the folding sinks fixed drops that did not swing with the output, so every mV held there was taken from the cascodes, whose Vds does swing. A mismatch sample whose offset or common mode lifts one output then runs that side's cascode to the edge of saturation. Even after the fix below, in sample 11 of the first run below (the worst THD), the PMOS cascode XM8 keeps only 2.4 mV above its saturation voltage at the positive peak, while the NMOS cascodes keep 140 mV at the negative one and the top sources hold 70 mV, 15 mV more than on nominal devices. These margins come from the thd bench's tone deck of that sample, run again with each device's Vds and Vdsat saved (/tmp/ota_diag/s11).

**Fix.** bias_gen's top-source reference XR2 is 36 um long (it was 42) and the sink reference XR3 46 um (it was 58), so the top sources and sinks keep less Vds and the cascodes more. vocm moves to 0.565 vdd (XR4 and XR5 at 435 and 565 um). The thd bench (benches/thd.py) now sets its drive from the channel's own gain at 25 kHz, so the output is just above 1.2 Vpp, and the project's row thd_output_swing holds output_vpp to 1.2 Vpp.

vocm is placed where THD is best, not where the cascodes' margins are equal. At 0.53 vdd the NMOS cascodes keep more than 85 mV at the negative peak and THD is still worse, so the low side loses linearity before its cascodes reach saturation. The same tone deck on nominal devices, with bias_gen's resistors edited (/tmp/ota_diag), reads as given in the following table.

| vocm | XR2 | XR3 | THD |
|---|---|---|---|
| 0.53 vdd | 36 um | 46 um | -67.5 dBc |
| 0.53 vdd | 36 um | 50 um | -64.4 dBc |
| 0.565 vdd | 36 um | 46 um | -69.2 dBc |
| 0.58 vdd | 36 um | 46 um | -66.8 dBc |
| 0.60 vdd | 36 um | 46 um | -60.6 dBc |

The shorter XR3 has a cost. The sinks run nearer their saturation edge, where they lose about 2 % of their current, and the CMFB makes up the difference with a systematic offset, so the output common mode sits higher above vocm. The ac bench's settled point at fast_hot (its deck run again with bias_gen edited, /tmp/ota_diag/cm_*) and the tone deck's sample 11 show the trade in the following table. Making the sinks' replica XM16 2.4 % narrower restores the current and brings the shift to 7.9 mV, but sample 11 then reads -63.5 dBc even with vocm raised to keep the output common mode, so it was not taken.

| XR2 | XR3 | vocm | out_cm_shift_mv at fast_hot | THD of sample 11 at ff, 1.62 V, 85 C |
|---|---|---|---|---|
| 42 um | 58 um | 0.56 vdd | 10.8 | |
| 36 um | 46 um | 0.565 vdd | 32.5 | -65.4 dBc |
| 36 um | 48 um | 0.565 vdd | 28.3 | -64.9 dBc |
| 36 um | 50 um | 0.565 vdd | 24.9 | -64.1 dBc |
| 32 um | 46 um | 0.565 vdd | 40.6 | -66.5 dBc |

Over the 20 samples of the project's row output_cm at fast_hot the shift reads 18.5 to 44.6 mV (/tmp/runs/ota_ac_fast_hot_m20) against the row's 50 mV. The README's results, from before this change, give up to 23.7 mV.

The 20 fixed-seed samples of thd_low_supply_hot, on the schematic with the extracted OTA (`signoff sim signoff/petacap.toml thd --corner fast_hot --at vdd=1.62 --samples 20`), read as given in the following table. The first run still had the 3 Mohm CMFB divider, the second has the divider of doc/notes/62-cmfb-tail-after-rail-reset.md.

| Run folder | Worst thd_dbc | Its sample | Lowest output_vpp | Nominal thd_dbc |
|---|---|---|---|---|
| /tmp/runs/ota_thd_lsh_wip20 | -65.41 dBc | 11 | 1.2016 Vpp | -69.11 dBc |
| /tmp/runs/ota_thd_lsh_fix20 | -65.42 dBc | 11 | 1.2016 Vpp | -69.15 dBc |

Every sample keeps at least 3 dB below the specification's -60 dBc, with 2.4 dB to spare beyond that, and the row thd_low_supply_hot now holds -63 dBc. The project's row thd_output_swing_low_supply_hot holds output_vpp to 1.2 Vpp in the same samples.
