# Common-mode offset current at the stabilizer output

stab_ota delivered 48 to 95 pA of output current with its inputs equal, and its output conductance was 0.28 nS.

**Cause.** The one-finger mirror devices at the output saw a different Vds from their diode references.

**Fix.** Longer output devices (L = 4 and 8 um) brought the offset to 25 to 46 pA and the conductance to 0.18 nS. The offset is common mode, so stab_cm absorbs it.
