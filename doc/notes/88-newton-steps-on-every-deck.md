# CI ran out of time, then lost two samples' operating points: the .op built on a settle

With itl1 raised from 5000 to 50000 in both configurations for the series-sensor .op at slow_cold (doc/notes/87-release-stores-sensor-signal.md), CI did not finish within its 7200 s; the run before it had taken 39 minutes.

**Cause of the time.** itl1 bounds Newton at every .op, not only at the .op built on a settle. Every deck that starts the channel from a supply at 0 V (each settle and each wake, one for every mismatch sample) never converges by Newton, since most nets float at 0 V with femtosiemens on them, and ngspice turns to gmin stepping only after all itl1 steps. The ac bench's settle deck at tt ran 75,590 iterations for 25,501 in its transient, and the whole ac bench took 293 s at tt against 178 s with the previous in_switch and itl1 at 5000 (`signoff sim signoff/petacap.toml ac --corner tt --samples 0 -j 1`, every leaf extracted). At slow_cold the ac, ac_sensor, noise_sensor, channel, channel_sensor, loop and model benches gave the same figures with itl1 at 50000 everywhere and at 5000 outside the .op decks built on a settle. Newton from a settle's nodesets also fails outright in some mismatch samples at tt and fast_hot, where gmin stepping then lands on the settle, 0.004 mV from it: with 50000 steps each such deck spent 100,000 on its two .op runs, 400 to 620 s on the loaded machine.

**The lost samples.** With the configurations back at 5000 and a second try at 50000 for a .op that lands away from its settle, CI (revision 9dd792d, 55 minutes) stopped on two slow_cold mismatch samples of the ac bench, 9 and 16: ".op lands 878 mV from the end of a 3000 s settle", so phase_8k_mismatch, phase_25k_mismatch and output_cm were not measured. In sample 9, Newton from the settle's nodesets failed with 5000 and with 50000 steps (158,218 iterations in all), and gmin stepping, source stepping and the transient op landed on the latched state of doc/notes/71-op-latched-series-sensor.md, outputs at 41 mV and summing nodes at 0.93 V; the same deck gives the same figures on every run. In RUN the idle followers and pull-up of in_switch leave nodes held only by femtoamperes at -40 C (nen, ntail, qen, qtail, fp, pa, ptail, vpu, up), and Newton from the nodesets does not settle them. Nodesets on every node of the channel from the settle's end (ngspice's wrnodev) did worse: sample 1 and the series-sensor .op at slow_cold latched too. A shunt of 1e15 ohm on every node (rshunt) let Newton converge in 90 steps, 0.0023 mV from the settle.

**Fix.** The configurations keep itl1=5000. Stage two runs each deck with the configuration's options, and a deck whose .op lands more than 5 mV from the settle runs once more (second_try in benches/common.py, tests/test_stage_two.py): with the series-capacitor sensor as NAME_newton with itl1=50000, since the shunt would move its femtoampere pins, and with the resistive fixture, whose 10 kohm to 0.9 V hold the pins, as NAME_shunt with rshunt=1e15. On the nominal slow_cold ac deck the shunt moved the 25 kHz phase by 0.00004 deg and the gain at 31.6 Hz by 0.006 %.

The CI run of that fix (92b42bf), which shared the machine with a corner and a crossings run, brought slow_cold samples 9 and 16 to the settle by their shunt try, but the core's channel bench, six wakes from a supply ramp (about 12 minutes on one thread at tt), passed signoff's 30 minute time-out at all three corners, and the run was stopped before the channel's configuration had ended. The channel bench now has 60 minutes in both configurations.
