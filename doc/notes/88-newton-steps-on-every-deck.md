# CI ran out of time: every power-up deck spent itl1 Newton steps

With itl1 raised from 5000 to 50000 in both configurations for the series-sensor .op at slow_cold (doc/notes/87-release-stores-sensor-signal.md), CI did not finish within its 7200 s; the run before it had taken 39 minutes.

**Cause.** itl1 bounds Newton at every .op, not only at the .op built on a settle. Every deck that starts the channel from a supply at 0 V (each settle and each wake, one for every mismatch sample) never converges by Newton, since most nets float at 0 V with femtosiemens on them, and ngspice turns to gmin stepping only after all itl1 steps. The ac bench's settle deck at tt ran 75,590 iterations for 25,501 in its transient, and the whole ac bench took 293 s at tt against 178 s with the previous in_switch and itl1 at 5000 (`signoff sim signoff/petacap.toml ac --corner tt --samples 0 -j 1`, every leaf extracted). Dynamic gmin stepping starts again from zero, so those steps changed no figure.

**Fix.** The configurations are back at itl1=5000, and stage two's decks, the only ones that start Newton from a settle's nodesets, set itl1=50000 themselves (OP_NEWTON_STEPS in benches/common.py). The ac bench then took 175 s at tt. At slow_cold the ac, ac_sensor, noise_sensor, channel, channel_sensor, loop and model benches gave the same figures as with itl1 at 50000 everywhere, the series .op landing 0.003 mV from the settle.
