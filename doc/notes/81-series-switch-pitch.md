# Series-switch straps off the generator's finger pitch

The first drawing of in_switch failed LVS with inp shorted to cinp and inn to cinn, and DRC found 48 of m1.2 in the KLayout deck and 1,216 of met1.2 in Magic in the four series switches, with one deep n-well spacing error in each deck (dnwell.2, dnwell.3) between XM1 and XM3.

**Cause.** The script put each stripe's strap at a pitch of L + 0.29 um, 0.44 um for the series switches' 0.15 um fingers. The generator spreads such fingers to 0.48 um so that their gate contacts fit at alternate ends, so across 16 fingers the straps drifted onto the neighbouring stripes and bridged drain and source. The isolated wells were placed 22 um apart, which left 6.0 um between the deep n-wells where 6.3 um is needed.

**Fix.** A multi-finger unit takes a pitch of at least 0.48 um, and the series wells stand 24 um apart. Both decks are clean. XM1 and XM3 sit in p-wells painted inside deep n-well, each with the pin's p-tap ring inside and an n-well ring to vdd around it, and XM2 and XM4 in n-wells tied to their pins. Magic's netlist gives all 32 fingers of XM1 their body on inp and those of XM3 on inn, and LVS matches the schematic's pin bodies.

The first clean drawing ran every trunk beyond the 254 um divider strips, so most buses crossed the whole cell. The pins carried 150 fF (inp) and 149 fF (inn) of wiring and the plates 97 fF (cinp) and 111 fF (cinn), with 11.3 fF from bypass to cinn and none to cinp, and 17.0 fF from inp to mid against 5.2 fF from inn. The trunks now stand just beyond the rows and wells, and the pins and plates run in the order cinp inp vdd inn cinn in every channel and among the trunks. The pins carry 123.8 fF and 129.6 fF, the plates 74.6 fF and 80.1 fF, bypass couples to neither plate, and 2.5 fF remain between the pins.
