# The boosted stabilizer loop of BYPASS had no phase margin

After the BIAS pull-down of note 26, sample 300002 at slow_cold still swung from one output limit to the other in BYPASS and kept 545 mV at release. The same deck was run with the tone at zero (ngspice on the channel bench's wake deck with both drives at 0 V). The differential output went from +1.1 V at the start of BYPASS to -1.45 V and stayed there after release. The summing nodes were 24 mV apart, while the point where the output crosses zero is about 2 mV.

**Cause.** The loop that BYPASS closes had never been measured. In BYPASS the summing node sits on the 50 pF shunt. The main amplifier then runs at a noise gain near 140, and the boosted stabilizers integrate its output on about 57 pF. A loop probe was placed there, as a series source at each stabilizer's gates (Middlebrook's voltage injection). It ran in an ngspice deck built from the channel bench's netlist at each corner, with the drawn OTA and nominal devices. It read -10 deg of margin at every corner, with a crossing at 11 to 17 kHz. Under that crossing sat the e1 node. The boost legs hung 39 fingers on it (about 15 pF of gates with the divider diode), while e1 kept its RUN current of 5 to 10 nA. The large-signal form showed in the device currents. The BIAS pull-down drove e1 to 128 nA. Once the input reversed, the diode discharged e1 only along a 1/t tail, so side 1 went on sourcing 65 nA down to 8 nA for 50 us into the wrong side.

**Fix.** The boost now acts on the first division as well. Thirteen more fingers (XM10B, XM11B), switched at their sources, carry e1 at 7.5 times its current in BYPASS. Each boost leg is two fingers (XM16, XM17). On side 1 the leg turns into a source through its own small mirror (XM30, XM31), so the boosted current no longer charges the output stacks on f1. Gm rises 22.5 times in BYPASS, where it rose 40 times before. The loop bench now prints the margin of this loop, pm_bypass_deg, from the same probe in a copy of channel.spice. The row bypass_loop_margin (at least 45 deg at every corner) binds it. In `signoff sim signoff/petacap.toml loop --corner tt,slow_cold,fast_hot` (schematic leaves, extracted OTA) it reads 58.6, 60.3 and 56.8 deg, with crossings at 17.8, 13.7 and 23.1 kHz. stab_ota's block bench now reads a boosted Gm of 22.7 to 32.9 nS and 11 to 14 nA each way at the four points of doc/crossings.md, where it had read 39.5 to 58.5 nS and 20 to 25 nA. In the same loop run the RUN stabilizer margin reads 60.2, 52.3 and 71.9 deg (59.8, 51.5 and 71.9 before). The zero-tone deck was run again with the new stab_ota in its cells. The output then settled without overshoot to 1.2 mV at release, but the added devices move the later mismatch draws, so that run is not the same draw of sample 300002. `make corners` afterwards chose the samples of largest offset anew, and both wake in 124 us at every corner (doc/corners.md, section 4).

The planted fault stab_boost_on_stack puts XM16's drain back on f1. In the same loop run it reads 44.8, 45.9 and 42.9 deg, so the row fails at tt and fast_hot. It fails by little, because e1, the lower of the two poles, stays boosted.
