# Links without room in the stabilizer OTA's rows

Two parts of the stab_ota drawing had no legal place for a terminal's link.

The first DRC run found metal1 errors at the 0.15 um buffer devices XM20 to XM23: 24 of m1.2 and 4 of m1.6 in the KLayout deck, 88 of met1.2 and 12 of met1.6 in Magic. Later the script stopped with "no clear m3 link" at the second-division copies XM14A and XM15B.

**Cause.** The buffer devices have one finger, so their source and drain stripes are 0.44 um apart, too close for two metal3 links. Each stripe was led out sideways in metal1 to its own via, but the bar was 0.3 um high under 0.36 um via pads, which left 0.135 um notches against the stripe. The gate contact that carried no link kept the generator's 0.067 um2 pad, and the gate link's end came 0.075 um from a stripe. At the copies, the cross-coupled rows on either side of a channel hold the same cells in the same columns. A two-finger unit has a single odd stripe, so both rows wanted the same x for their odd-stripe links, and their runs overlapped.

**Fix.** The sideways bars are as high as the via pads, both gate pads are widened to 0.126 um2, and the gate link starts 0.1 um beyond the contact's centre. The upper row of every cross-coupled pair is placed 2.145 um (half the 4.29 um finger pitch) right of the lower one. The offset moves a device by 2.145 um times its share of units in the upper row. That share is the same for both devices of XM8 and XM9, XM10 and XM11 and the copies, whose centroids stay equal, and leaves XM10B and XM11B 0.17 um, XM12 and XM13 0.43 um and the stacks XM24 and XM25 0.72 um apart in x. Both decks are clean.
