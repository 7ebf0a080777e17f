# Wake fails with a large offset because stab_ota biases itself slowly

The corner run's wake variants (doc/corners.md, section 4) ran the channel bench on the two tt mismatch samples of largest settled output offset. Sample 310002 (+26.0 mV) woke in 124 us at every corner, with 98 mV of differential offset left at release. Sample 300002 (-22.2 mV) never woke: from the moment BIAS turned the OTA on, its outputs sat at 0.49 and 1.55 V, and they were still there at the end of the 440 us record. Its other sample, 300001, sat 0.73 V apart the other way. After the 0.6 s settle both samples are within 26 mV, and THD holds in both.

**Cause.** stab_ota takes its bias from a 20 nA sink in bias_gen, which alone pulls the ib node down from vdd through the gate capacitance of XM1, XM2 and the XM26 stack. In the channel bench ibstab_p is still at 1.29 V at release against its settled 1.04 V, so the input pair's tail and the boost legs carry almost nothing during BYPASS. The boosted stabilizer, which its own block bench shows delivering 20 to 25 nA each way from a settled operating point, never gets the chance. On nominal devices the OTA's outputs stay balanced without help, so no nominal run showed it.

**Fix, first attempt.** In BIAS (precharge high with the bias on) bias_gen sinks 1 uA more from each of ibstab_p, ibstab_n and ibcm, through a switch in series with four fingers of its 5 uA diode, so the path is off in OFF, where that diode's gate is at vss. The nodes reach their level within BIAS, overdriven, and the PMOS diodes bring them back in BYPASS. Rerun with `signoff sim signoff/petacap.toml channel --corner tt,slow_cold,fast_hot --samples 2 --seed 30` on the drawn core, sample 300002 now wakes in 124 us at every corner, leaving 8.6 to 9.5 mV at release at tt and 52 to 79 mV at fast_hot. The positive pair (`--seed 31`, with sample 310002) wakes in 124 us at every corner with 2.1 to 16.6 mV left at release, where 310002 had left 98 mV. Power-down current at fast_hot is unchanged at 0.384 uA.

**Overshoot at slow_cold.** At slow_cold the boosted stabilizer overshot in BYPASS. Sample 300002 swung from -0.67 V to +0.54 V of differential output and was released there, so 545 mV was left at release. It decayed with the stabilizer's RUN time constant, and the 8 kHz wake was not judged within its 500 us record. The cause was a boosted loop with no phase margin, whose slow e1 node the pull-down overdrove. The project's note on the BYPASS loop margin gives it and its fix. With the new netlist the same seeds give other draws. Sample 300002 settles at -7.2 mV in the thd bench at tt, where it had settled at -22.2 mV. `make corners` was therefore run again and chose its samples anew. The tt samples of largest offset each way are now 250001 (+24.7 mV) and 160001 (-18.1 mV). Both wake in 124 us at every corner, with 7.2 to 21.4 mV left at release, and THD reads -80.9 dBc or better (doc/corners.md, section 4).
