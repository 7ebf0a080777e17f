# Smaller summing-node junction raised the pseudo-resistor noise

Each diode of pseudo_res is drawn with sum on its middle stripe and vs on its two outer ones, so the summing node carries 2.32 um² of n+ junction where the schematic's area expressions give 3.48 um², since they put XM2's source, two of its three stripes, on sum. With the drawn OTA and pseudo_res, the noise bench at fast_hot reads 11.22 nV/rtHz for the pseudo-resistors and 38.92 nV/rtHz in all. With only the OTA drawn it reads 9.57 and 38.45 nV/rtHz. The ac bench at fast_hot reads a high-pass corner of 51.66 Hz with the drawn pseudo_res and 52.07 Hz on the schematic, and the shunt node settles 5 mV lower (0.4477 against 0.4530 V).

**Cause.** The junction on sum. In a copy of the merged netlist with XM2's drain and source areas and perimeters swapped back to the schematic's orientation, the noise bench at fast_hot reads 9.57 nV/rtHz for the pseudo-resistors (38.48 nV/rtHz in all) and the ac bench 52.11 Hz with the shunt node at 0.4530 V, as on the schematic.

**Fix.** The drawing is kept. The smaller junction was chosen for the leakage that sets the high-pass corner, and the noise row (45 nV/rtHz) keeps 6 nV/rtHz of margin. The stretch row of 35 nV/rtHz is missed with or without the drawn leaf.

The first DRC run of the leaf found 8 of m1.6 in the KLayout deck and 24 of met1.6 in Magic. The generator contacts a single finger's gate at both ends, and the pad that takes no link is 0.29 by 0.23 um, under the 0.083 um² minimum. Each such pad now grows away from the diffusion to 0.365 um. The same run found metal3 spacing errors (1 of via2.2 and 1 of m3.2 in KLayout, 10 of met3.2 in Magic) where the diodes' links and the bypass switch's links of the same nets met in the shared channel, so the two diodes stand 3.5 um apart. Both decks are clean.
