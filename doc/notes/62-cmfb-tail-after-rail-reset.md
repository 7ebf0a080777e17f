# Common-mode tail after a rail reset of the sampler

The sampler bench at tt, on the schematic with the extracted OTA (`signoff sim signoff/petacap.toml sampler --corner tt --samples 0`, run folder /tmp/runs/ota_samp_tt_base), read track_se_rail_us = 6.24 us against the 2 us of the project's row sampler_rail_track. Differential samples settled in 0.73 us after the same reset, so only the outputs' common mode was slow.

**Cause.** The tail is set by the divider's own R Ct, 3 Mohm against 400 fF on each side (1.2 us), and hardly by the sense pair's gate against Ct. While the reset pulls both outputs away from cms, the divider resistors move charge off the two Ct. The CMFB then holds cms at vocm within a few hundred ns, so the outputs carry that charge as a common-mode error until it returns through R with the time constant R Ct. The error at the start of the tail grows as 1 / (R Ct), but the time to reach half an LSB still falls with R Ct, since it goes with R Ct times the log of that error. The bench's reference and rail-reset decks at tt, cut to three conversions and run again with the divider of the extracted netlist edited (folders under /tmp/ota_diag), show it in the following table.

| Divider per side | R Ct | Error 1 us into the track | track_se_rail |
|---|---|---|---|
| 3 Mohm, 400 fF (full bench) | 1.2 us | | 6.24 us |
| 1.5 Mohm, 400 fF | 0.6 us | 14.2 mV | 3.56 us |
| 1.5 Mohm, 400 fF, sense pair a quarter as wide | 0.6 us | 9.0 mV | 3.30 us |
| 1.5 Mohm, 800 fF | 1.2 us | 7.4 mV | 5.46 us |
| 1.5 Mohm, 133 fF | 0.2 us | 3.6 mV | 1.43 us |
| 3 Mohm, 77 fF | 0.23 us | 13.0 mV | 1.83 us |

A divider whose capacitive ratio matches its resistive ratio does not help here, because the divider has no resistor to ground and the only mismatch is the gate's small share of cms. A narrower sense pair speeds the CMFB's own recovery but leaves the time constant alone.

**Fix.** Each divider is 1.5 Mohm (six res_high_po segments of 250 um) with 133 fF of MIM (8 by 8 um) across it, an R Ct of 0.2 us, drawn in layout/ota.tcl. A 3 Mohm divider with a smaller Ct settles too, but only 77 fF would be left against the sense pair's gate, and its first samples after the reset were slower. The shorter divider loads the outputs more, so the gain falls by about 0.36 % (gain_se_rail 9.909 to 9.873 at tt). Ct at 133 fF still keeps the divider's pole out of the CMFB loop, whose crossing falls from 2.4 to 1.7 MHz. With less capacitance on the outputs the main loop with the sampler's switch open crosses higher, at 13.7 against 12.2 MHz. The margins before and after are given in the following table, at tt, the first from the loop bench on main (/tmp/runs/main_g_loop_tt) and the second from /tmp/runs/ota_loop_tt_m.

| Figure | Before | After |
|---|---|---|
| pm_main_deg | 89.3 | 87.3 |
| pm_main_open_deg | 67.3 | 53.5 |
| pm_cmfb_deg | 74.4 | 62.0 |
| pm_cmfb_open_deg | 76.8 | 78.3 |

The sampler bench after the change reads as given in the following table, on the schematic with the extracted OTA, one run folder for each corner (/tmp/runs/ota_samp_tt_m, ota_samp_slow_cold_m and ota_samp_fast_hot_m).

| Corner | track_se_rail_us | track_diff_rail_us | track_se_cm_us | gain_se_rail |
|---|---|---|---|---|
| tt | 1.38 | 0.74 | 0.79 | 9.873 |
| slow_cold | 1.59 | 1.08 | 0.97 | 9.886 |
| fast_hot | 1.19 | 0.66 | 0.68 | 9.855 |

The loop bench reads as given in the following table (/tmp/runs/ota_loop_tt_m, ota_loop_slow_cold_m and ota_loop_fast_hot_m). Every margin holds its 45 deg row, and the smallest is the stabilizer's 50.9 deg at slow_cold, a loop that the divider does not enter.

| Corner | pm_main_deg | pm_main_open_deg | pm_cmfb_deg | pm_cmfb_open_deg | pm_stabilizer_deg | pm_bypass_deg |
|---|---|---|---|---|---|---|
| tt | 87.3 | 53.5 | 62.0 | 78.3 | 58.6 | 59.3 |
| slow_cold | 85.3 | 57.9 | 63.9 | 81.7 | 50.9 | 61.0 |
| fast_hot | 88.3 | 53.4 | 60.2 | 77.4 | 69.9 | 57.6 |

With this divider and the bias of doc/notes/61-swing-under-mismatch.md together, the channel bench reads gain_25k of 9.873 at tt, 9.886 at slow_cold and 9.855 at fast_hot (/tmp/runs/ota_channel_tt_m, ota_channel_slow_cold_m and ota_channel_fast_hot_m), against 9.920 at tt on main (/tmp/runs/main_g_channel_tt). The gain row's lower limit of 9.8 keeps 0.055 at fast_hot.

