# Extracted MIM units read 4.7 % high

With cap_array drawn, the model bench at tt read Cin at 4.189 pF a side, Cf at 0.419 pF, Cd at 2.933 pF and Cs at 53.07 pF (`signoff sim signoff/petacap.toml model --corner tt`, extracted array), against 4.0, 0.4, 2.8 and 50.8 pF from the schematic's units.

**Cause.** Magic's sky130 rules give metal4 over metal3 84 aF/um2 and do not treat the MIM's top plate as a shield between them. Every unit's metal4 contact, which covers its top plate, is counted again against its bottom plate, 18.5 fF on a 14 um unit and 61 fF on a 25 um one, on top of the device itself. Across a real MIM the top plate screens the metal4 above it from the bottom plate, so the extra is mostly not there.

**Fix.** None in the layout, since the extraction is the kit's and signoff judges on it. Every unit of the array carries the same fraction, so Cin/Cf, and with it the gain, is unchanged (9.884 at 8 kHz at tt, ac bench, extracted array). The high-pass corner reads about 5 % lower than it would, which is the side away from its limit. Figures from the drawn array are given as extracted, with this excess in them.
