# The .op of the series-sensor bench landed latched

After the shorter CMFB divider and the new bias of doc/notes/61-swing-under-mismatch.md were merged with the pin bias of doc/notes/65-input-pins-no-dc.md, the ac_sensor bench at slow_cold stopped with ".op lands 888 mV from the settle" in `make corners`. The transient settle itself was sound: its pins sat at 0.474 V and the .op check made right after it read 0.0013 mV.

**Cause.** The .op of the bench's .ac deck started Newton from the settle's nodesets, but the pins are held only by diode pairs carrying femtoamperes, and Newton did not converge within ngspice's default 100 iterations (itl1). ngspice then fell back to gmin stepping, which found a second DC solution with the summing nodes at 0.83 V and both outputs at 46 mV. The same deck with itl1 at 500 converges from the nodesets to the settle's state, with the pins at their DC level of 0.555 V.

**Fix.** petacap.toml sets itl1=500 beside gmin for every simulation. A run that converged within 100 iterations before is unchanged, since Newton starts from the same point. The ac_sensor bench at slow_cold then reads phase_25k -0.621 deg and pin_cm_op_v 0.555 V (`signoff sim signoff/petacap.toml ac_sensor --corner slow_cold --samples 0`, schematic leaves with the extracted OTA).
