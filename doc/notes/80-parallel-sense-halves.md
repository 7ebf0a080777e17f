# Parallel sense halves merged into one device

The first extraction of stab_cm passed LVS, but the merged netlist held XM6 with nf=2 and W=4 and no XM5 at all. The two reference halves of the sense pair have the same model, gate (vsum_ref), body (tail), channel nets (cmc, tail) and length, so tools/merge_fingers.py keyed both to one schematic device and gave it both fingers.

The same first drawing had 6 of m3.2 in the KLayout deck and 72 of met3.2 in Magic in the bias channel. The lower bias row holds seven units and the upper one six, and with both rows centred the upper units sat half a unit across from the lower ones, so the right-end links of one row fell beside the left-end links of the other.

**Cause.** The finger merge looked schematic devices up by a key that parallel twins share. LVS does not object, since netgen combines parallel devices before it compares.

**Fix.** merge_fingers keeps every schematic device of a shared key and fills them in their schematic order, each up to its own nf (tests/test_merge_fingers.py holds the case). The merged stab_cm now has XM5 and XM6 with one 2 um finger each, as drawn. The short upper bias row is shifted by half a unit so that it stands over the first six units of the lower row, and both decks are clean.

With the drawn stab_cm (and the drawn OTA and pseudo_res) the loop bench reads pm_stab_cm_deg 67.90, 63.55 and 73.65 deg at tt, slow_cold and fast_hot, against 68.12, 63.75 and 75.64 deg on the schematic.
