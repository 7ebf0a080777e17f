# No leakage when cold: gmin drove the shunt nodes

At slow_cold with 0 pA into each summing node the ac bench refused to measure, because vsn still moved 8.4 mV in the last 20 ms of its 0.6 s settle. The summing nodes were steady at 0.473 V while both shunt nodes climbed from 0.47 V at about 0.44 V/s, about 22 pA into each 50 pF, and came to rest at 0.810 V about 0.9 s after enable.

**Cause.** The 22 pA was not the circuit's. ngspice puts gmin, 1 pS by default, across every junction, and the shunt nodes carry enough junctions (the diode pair, the bypass and precharge switches, stab_ota's output devices) that gmin adds up to about 22 pA there, a thousand times the kit's own junction leakage at -40 C. An operating point of that run shows it: the junction currents of the diode pair are exactly 1 pS times their voltages (0.81 and 0.47 pA), and the forward diode carries 1.4 pA into the summing node, which leaves through the same gmin. With 20 pA of leakage the stabilizer loop absorbs the gmin current, so no earlier bench showed it, but every bench ran with about 1.4 pA of leakage out of each summing node and 22 pA into each shunt node that the chip does not have.

**Fix.** petacap.toml sets gmin to 1 fS for every simulation. The same settle then holds the shunt nodes at 0.475 V after 0.6 s, moving 0.4 mV/s, and a 3000 s transient with 0.5 s steps (one ngspice run of 27 s, on the schematic with the extracted OTA) shows what the chip does: the junctions' own few fA walk each shunt node up by 155 mV over about 8 minutes to 0.630 V, where the .op also lands, while the summing nodes move by 0.2 mV and the differential output by 0.02 mV. Nothing the channel measures depends on that walk, but a .op built on the 0.6 s settle lands 155 mV away from it, so the benches now also check the .op after the settle and, where it lands more than 5 mV away, settle again for 3000 s with coarse steps (benches/common.py, settled_finals). The fixture's host keeps en high for 10,000 s, since it dropped en at 1 s and powered the channel down inside the first long settle. The project row phase_25k_no_leakage holds phase_25k at every corner with 0 pA a side.

The ac bench with `--at ileakp=0 --at ileakn=0`, run by `signoff sim` on the schematic with the extracted OTA, before the other repairs of this revision, reads as in the following table.

| Corner | gmin | Settle run | DC settling | Shunt nodes | phase_25k | highpass |
|---|---|---|---|---|---|---|
| slow_cold | 1 pS | 3 s | 0.90 s | 0.810 V | -0.653 deg | 38.9 Hz |
| slow_cold | 1 fS | 3000 s | 483 s | 0.630 V | -0.653 deg | 41.1 Hz |
| tt | 1 fS | 3000 s | 16.0 s | 0.551 V | -0.601 deg | 53.8 Hz |
| fast_hot | 1 fS | 0.6 s | 0.11 s | 0.673 V | -0.555 deg | 64.1 Hz |

The high-pass corner rises with no leakage, to 64 Hz at fast_hot, and stays below the 70 Hz limit at each corner.
