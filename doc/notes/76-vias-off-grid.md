# Trunk vias dropped off the 5 nm grid

The first extraction of the drawn stab_ota failed its match: 59 nets in the layout against 36 in the schematic, and the vdd, vss, out and boost ports each missing most of their devices. The Magic log of layout/stab_ota.tcl held 38 lines of "Via2 width must be at least 0.28um", and the GDS had no via2 where the side trunks cross their buses.

**Cause.** The kit's via2_draw refuses a box narrower than 0.28 um and draws nothing. The script's square proc rounded each edge of the box to the 5 nm grid on its own, so a centre at a quarter step (the trunk positions follow the strips' 255.16 um length and the unit widths) lost 5 nm and came out 0.275 um wide. The trunks were left floating over their buses, with only a message on stderr.

**Fix.** square now snaps the centre to the grid before it adds the half size, so every via keeps its full size. The log shows no refused via and the extracted leaf matches the schematic.
