# Settled point taken with the tone running

The channel bench's .op landed 6.7 mV away from its settle.

**Cause.** The node values handed to the .ac run were read at the end of the record, after the tone had restarted, so the outputs carried signal.

**Fix.** They are read at the end of the settle, before the tone (benches/channel.py).
