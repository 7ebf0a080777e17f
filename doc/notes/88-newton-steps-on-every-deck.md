# CI ran out of time: every power-up deck spent itl1 Newton steps

With itl1 raised from 5000 to 50000 in both configurations for the series-sensor .op at slow_cold (doc/notes/87-release-stores-sensor-signal.md), CI did not finish within its 7200 s; the run before it had taken 39 minutes.

**Cause.** itl1 bounds Newton at every .op, not only at the .op built on a settle. Every deck that starts the channel from a supply at 0 V (each settle and each wake, one for every mismatch sample) never converges by Newton, since most nets float at 0 V with femtosiemens on them, and ngspice turns to gmin stepping only after all itl1 steps. The ac bench's settle deck at tt ran 75,590 iterations for 25,501 in its transient, and the whole ac bench took 293 s at tt against 178 s with the previous in_switch and itl1 at 5000 (`signoff sim signoff/petacap.toml ac --corner tt --samples 0 -j 1`, every leaf extracted). At slow_cold the ac, ac_sensor, noise_sensor, channel, channel_sensor, loop and model benches gave the same figures with itl1 at 50000 everywhere and at 5000 outside the .op decks built on a settle.

Raising itl1 only in the .op decks built on a settle was not enough: in 10 of the 47 ac runs that had ended in the next CI run (7 mismatch samples at tt and 3 at fast_hot), Newton from the settle's nodesets failed even with 50000 steps, and gmin stepping then landed on the settle, 0.004 mV from it. Each of those decks spent 100,000 steps on its two .op runs, 400 to 620 s on the loaded machine against a few seconds for the others. The series-sensor .op at slow_cold needs 18,019 steps (ngspice's rusage).

**Fix.** The configurations are back at itl1=5000. Stage two runs each deck with it, and only a deck whose .op lands more than 5 mV from the settle runs again as NAME_newton with itl1=50000 (OP_NEWTON_STEPS in benches/common.py, tests/test_stage_two.py). A sample whose Newton fails then spends 5000 steps, as it did before itl1 was raised, and the series-sensor decks at slow_cold take their second try.
