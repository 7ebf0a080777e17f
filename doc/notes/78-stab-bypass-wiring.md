# Boosted loop margin lost to the stabilizer's wiring

With the first drawing of stab_ota, whose nets all ran out to trunks at the sides, the loop bench's pm_bypass_deg fell by about 3 deg at every corner. The row bypass_loop_margin (at least 45 deg) still held. The following table gives the loop bench's figure on the schematic of every leaf (--schematic) and on the extracted OTA and stab_ota of both drawings. With the extracted OTA and the stab_ota schematic it reads 59.34 deg at tt, so the loss is the stabilizer's.

| corner | schematic | side trunks | spines |
|---|---|---|---|
| tt | 59.38 deg | 56.42 deg | 57.58 deg |
| slow_cold | 61.09 deg | 58.12 deg | 59.31 deg |
| fast_hot | 57.64 deg | 54.69 deg | 55.83 deg |

**Cause.** The boosted loop crosses near 17 kHz at tt, and its inner nodes are nA diodes. f1b, the diode of the boost mirror XM30, carries about 30 fF of gates and took 47 fF of wiring, most of it in buses out to its trunk and back. The d and e nets took 348 fF (d1) and 221 fF (e1). Removing wiring capacitors from the merged netlist at tt showed the split: without those on f1b the bench reads 58.00 deg, without those on d1, d2, e1 and e2 58.32 deg.

**Fix.** d1, d2, e1, e2 and f1b rise on metal3 spines through the middle of the block, next to the units they join, in place of the side trunks. The links of every row step around the spines. f1b now carries 21 fF, d1 319 fF and e1 193 fF, and the margin stands 1.8 deg below the schematic at every corner. Of d1's 319 fF, 234 fF is to vdd.
