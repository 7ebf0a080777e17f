# Divider strip lengths rounded by the extraction

The first drawing of bias_gen split XR5 (565 um) into eight series strips of 70.625 um. LVS matched, but Magic's netlist gave every strip l=70.63, so the merged netlist would have simulated 565.04 um where the schematic has 565 um.

**Cause.** Magic writes a device length to 0.01 um in its SPICE output, although the strip is drawn on the 5 nm grid. LVS accepts the difference within its tolerance, and tools/merge_fingers.py copies the printed length.

**Fix.** XR5 is ten strips of 56.5 um. Every strip in the leaf is now a multiple of 0.01 um (XR4 six of 72.5 um, XR5 ten of 56.5 um, XR6 five and XR7 two of 70 um), and the lengths in build/extracted/bias_gen_merged.spice add up to the schematic's.
