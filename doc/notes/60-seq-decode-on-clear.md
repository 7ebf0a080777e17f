# The sequencer's decode can pass through RUN on a clear from BYPASS

The state register of rtl/seq.sv is two flops in Gray order (OFF 00, BIAS 01, BYPASS 11, RUN 10), and bias_en, bypass and ready are decoded from both flops. Every clocked step changes one flop, so those steps are free of hazards. The clear from BYPASS changes both. If state[0] falls before state[1], the decode reads 10 for the skew between the two flops, so ready pulses high and bypass pulses low while en falls. bias_en and precharge stay monotonic.

The seq bench cannot see this, because Icarus updates both flops in the same time step. In a scratch copy of the RTL with a 20 ps delay between state[1] and the decode, en falling in BYPASS gave a 20 ps pulse on ready and on bypass. Neither the flow nor a gate-level run has been made, so the skew of the drawn flops is not known.

**Cause.** The outputs come from a decode of the state, not straight from one flop each, and only the clocked steps were arranged to change one flop.

**Fix.** None in the RTL yet, and the case stands in signoff/pending as seq_clear_glitch. An encoding with one flop for each of bias_en, precharge and ready, with bypass as the complement of ready, would leave no decode on the outputs.
