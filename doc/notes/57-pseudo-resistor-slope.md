# Rd depends on which end of the pseudo-resistor moves

In the model bench's pseudo_res block run at tt and 20 pA, Rd read 1.38 Gohm as the slope against the shunt node, with the summing node held, and 1.72 Gohm as 1 / Re(Y) at the summing node, with the shunt node held on 50 pF.

**Cause.** The diode pair's body sits at vss. Moving the shunt node moves the source of the forward diode against its body, so its body transconductance adds to the conductance. Moving the summing node does not.

**Fix.** In the channel the summing node is held by the main loop and the shunt node is what the stabilizer moves, so the bench takes Rd as the slope against the shunt node, from a 1 pA step of the leakage either way. gmin is cut to 1 fS in that run, since the default 1 pS on the shunt node's four junctions would carry a few percent of 20 pA.
