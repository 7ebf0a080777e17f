# The sequencer's decode passed through RUN on a clear from BYPASS

The state register of rtl/seq.sv was two flops in Gray order (OFF 00, BIAS 01, BYPASS 11, RUN 10), and bias_en, bypass and ready were decoded from both flops. Every clocked step changes one flop, so those steps are free of hazards. The clear from BYPASS changes both. If state[0] falls before state[1], the decode reads 10 for the skew between the two flops, so ready pulses high and bypass pulses low while en falls. bias_en and precharge stay monotonic.

The seq bench cannot see this, because Icarus updates both flops in the same time step. In a scratch copy of the RTL with a 20 ps delay between state[1] and the decode, en falling in BYPASS gave a 20 ps pulse on ready and on bypass. Neither the flow nor a gate-level run has been made, so the skew of the drawn flops is not known.

**Cause.** The outputs come from a decode of the state, not straight from one flop each, and only the clocked steps were arranged to change one flop.

**Fix.** The state bits are now the outputs themselves, {bias_en, precharge, ready} (OFF 010, BIAS 110, BYPASS 100, RUN 101), and bypass is the complement of ready. No decode lies between a flop and a pin, each clocked step still changes one flop, and the clear takes each flop straight to its OFF level. The four unused codes return to OFF. The seq bench gives 0 failures in 1,114 checks and 0 unknown outputs on the new RTL, and the planted BYPASS count one short still gives 178 failures.
