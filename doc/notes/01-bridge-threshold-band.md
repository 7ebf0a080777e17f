# Sequencer counted two clock edges per cycle

BIAS lasted 28 cycles and BYPASS 37 in the first d_cosim run, against 32 and 48, and the count depended on the time step.

**Cause.** The adc_bridge on clk had in_low = 0.6 V and in_high = 1.2 V. Between them the bridge passes X, and Verilog treats both 0 to X and X to 1 as rising edges, so a slow analog edge clocked the counter twice.

**Fix.** The input bridges use one threshold at vdd/2 (spice/top.spice). The counts then match Icarus alone at every time step.
