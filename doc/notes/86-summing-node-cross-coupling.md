# Gain at fast_hot down to 9.83 with the drawn array

With every leaf drawn, the channel bench at fast_hot reads gain_25k 9.829 (`make corners`, nominal devices), against 9.855 with only the OTA drawn (doc/corners.md of revision f5e6711). The row gain (9.8 to 10.2) is met with 0.3 % to spare at that corner, and with 0.5 % at tt (9.851).

**Cause.** The extracted cap_array couples each summing node to the other side's plates: 10.2 fF from cinp to sumn and 9.7 fF from cinn to sump, and 1.1 fF from each output to the other side's summing node. With a differential signal these subtract from Cin and add to Cf, together about 0.5 % of the gain. The metal2 buses crossing under the metal4 straps account for about 8 aF a crossing by Magic's rule for metal4 over metal2, so most of it comes from elsewhere, most likely the fringe between the straps in the column gaps and the bottom plates of the units beside them, which belong to either side in the common-centroid pattern. This was not traced further.

**Not changed.** Keeping each gap's neighbours on the gap's own side would undo the common-centroid pattern, and a grounded shield between the straps and the plate edges needs wider gaps. Neither was tried. The gain row holds at every corner.
