# Series-sensor operating point latched again with the drawn leaves

With every leaf drawn, the first whole `signoff run signoff/petacap.toml` failed the three rows of the ac_sensor bench at slow_cold: ".op lands 881 mV from the end of a 3000 s settle". The .op built on the settle, run by hand with its nodes printed, held the outputs at 53 mV and the summing nodes at 0.81 V, the latched state of doc/notes/71-op-latched-series-sensor.md. ngspice had found it by its transient op after Newton, gmin stepping and source stepping had failed.

**Cause.** With a capacitive sensor only the in_switch diode pairs set the pins' DC, through femtoamperes at -40 C, so the matrix is nearly singular on the pins and plates. The drawn in_switch gives those nodes their own junction areas and wiring, and Newton from the settle's nodesets no longer converged within its 500 steps.

**Fix.** itl1 is 5000 in both configurations. The same deck then reaches the settled point by Newton alone: the channel's nets land within 0.01 mV of the settle, and the pins 20 mV from it, since they still creep at slow_cold and are not among the compared nets. The .op built on the settle is also given the pins' levels at the settle's end, as the ac and noise benches' second stage already was.
