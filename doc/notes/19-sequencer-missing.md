# Benches passed with the sequencer never running

In one working tree the compiled sequencer was missing. d_cosim logged that it could not open the file, the channel stayed in power-down through the settle, and yet every bench printed figures, the only sign being a 1.36 V mismatch between the settle and the .op built on it.

**Cause.** The benches did not check that the sequencer ran, and d_cosim's error is only a message.

**Fix.** Every bench now fails when ngspice reports that it cannot open a file, when ready is not high 100 us after en, or when the .op lands more than 5 mV from the settle. The idle deck prints its figure only if ready rose and fell, and the THD post-processing checks ready too.
