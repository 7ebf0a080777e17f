# Release stored the capacitive sensor's signal as an output offset

With the sensor as 2 pF in series with each pin and a full-scale 25 kHz tone running through the wake, release left the outputs with -586 to +563 mV of differential offset at tone phases 0 and 180 deg, where release falls near a peak of the tone. The pins held the tone's whole pin amplitude, about 60 mV, as a DC difference. At 1.62 V the offset and the signal together compressed the output stage, so the wake missed its 200 us at slow_cold and at ff, 1.62 V, 85 C. A run of the wake at tt with the extracted leaves read -588 mV of offset after release, 59.7 mV left on the pins and a wake of 292 us against the settled response from the pins. The channel bench drove the pins through the resistive fixture, whose 10 kohm to 0.9 V restores their DC after every switch, so it never showed this. The channel_sensor bench that now runs this wake (benches/channel.py --sensor series) read, on the previous in_switch as extracted, a wake of 332 us at tt with 590 mV left by release, and no wake within its 440 us record at slow_cold.

**Cause.** Two switched DC paths in in_switch held the pins' difference near zero while the sensor kept driving its series capacitors: the pin precharge to vsum_ref in OFF and BIAS, and the 2 x 250 kohm divider that set the plates' common mode in BYPASS. A capacitive source holds no DC, so as each path opened the pins kept minus the sensor signal of that instant as a difference. At release the Cin plates, reset at zero difference, joined those pins, and the gain of 10 put that difference on the outputs, where only the stabilizer's high-pass removes it, over milliseconds.

**Fix.** Nothing in in_switch holds the pins' difference any more, and the common mode that the two paths set is now set by circuits that read the pins on their gates.

- The pins' diode pairs sit on the pins and go to mid, the node that the plate shorts join. mid is tied to vsum_ref in OFF and RUN (XM13, through a NAND of bias_en and byp), so the pins' DC in RUN is as before.
- In BIAS equal currents into both pins (XM40, XM41) raise their common mode to just under vsum_ref. The output is the sense half's excess over 0.6 of the tail, so it falls to zero at the target and no current stays on the pins.
- Through BIAS and BYPASS two followers (an NMOS pair for a source that holds the pins high, a PMOS pair from vss up) hold mid, and with it the plates, at the pins' common mode, so the plates join the pins at their level and the pins' diode pairs never carry the wake's common-mode step.

Release then leaves about 9 mV of output offset with the series-capacitor sensor at tt, slow_cold and fast_hot, and 41 mV at ff, 1.62 V, 85 C, on the schematic of in_switch with every other leaf extracted. Section 4 of the README and section 8 of the datasheet give the figures of the drawn in_switch.

The drawn in_switch brought back the latched operating point of doc/notes/84-series-sensor-op-latched-drawn.md: the .op built on the 3000 s settle of the channel_sensor bench at slow_cold landed 879 mV from it, by ngspice's transient op after Newton, gmin stepping and source stepping had failed, and the ac_sensor and noise_sensor benches did the same. The followers are off in RUN, and the nodes between their tails and enables are held only by femtoamperes at -40 C, as are the pins. A 1e15 ohm shunt on every node let Newton converge but moved the pins' DC at slow_cold from 0.64 to 0.37 V, so it was not taken. Instead the settle hands in_switch's inner nets to the .op as .nodeset too (INNER_NETS in benches/common.py), and a series-sensor .op built on a settle that lands away from it runs again with itl1 at 50000 (doc/notes/88-newton-steps-on-every-deck.md). The three benches at slow_cold then reach the settled point by Newton alone, 0.003 mV from the settle.

## Attempts

Each was run on the schematic of in_switch with every other leaf extracted, on the wake above at tone phase 0, against the settled response from the drive and from the pins.

| In_switch | Offset after release | What went wrong |
|---|---|---|
| both paths removed, plates shorted to vsum_ref | -4.7 mV at tt | the pins rose only to 0.24 V, and with the resistive fixture at 0.9 V the plates joined the pins 0.4 V below them and the gain read 0.41 of the settled one at slow_cold |
| a pin pull-up and an NMOS follower, plates at vsum_ref in BIAS | -50 mV at tt, -301 mV at fast_hot | the plates jumped to vsum_ref while the pins were still at vss, which forward-biased the series PMOS's drain into the n-well on the pin and stored 59 mV on the pins at fast_hot |
| the follower driving the plates from OFF, no hold in OFF | -440 mV at slow_cold | the summing nodes' first fall at power-up kicked the floating plates below vss, and the series NMOS, with its gate at vss, dragged the pins after them |
| plates held in OFF, a PMOS follower beside the NMOS one | -36 mV at fast_hot | the pins' diode pairs to vsum_ref conducted while the pull-up lifted the pins |
| the diode pairs to mid, which follows the pins | 8.6 to 9.3 mV at the three corners | taken |

Seven mismatch samples of the taken circuit at tt (seeds 11 to 17) left -37 to +45 mV of output offset 40 us after release and -5.5 to +4.1 mV on the pins, because the two pull-up outputs do not match while the pins' common mode moves about 0.45 V. With outputs of 16 um2 the same seeds read -56 to +33 mV, so they are now 40 um2 each (W 2 um, L 20 um), the longest the kit's models allow. Every one of the seven wakes in 124 us.

## Limitation

In OFF the plates are held at vss through mid. A source that holds a pin above about 0.5 V in power-down, as the bench's resistive fixture does, then forward-biases the series NMOS's plate-side diffusion in its isolated p-well on the pin. The simulated current comes from the source and goes to vss, but the extracted netlist has no model of the vertical NPN that this diffusion, the p-well and the deep n-well form, which would draw from vdd. The specification's sensor is capacitive and sets no DC on the pins, so it cannot do this. Floating the plates in OFF instead was the third attempt above.
