# Rd read from device parameters was wrong when hot

At fast_hot the pseudo-resistor's Rd taken from the .op device parameters disagreed with the loop.

**Cause.** The reverse diode of the back-to-back pair runs with source and drain exchanged, so its reported gm and gds describe the wrong terminals.

**Fix.** Rd is measured as the change of the drop across the pair for a 10 % step of the leakage (benches/loop.py, rd_gohm).
