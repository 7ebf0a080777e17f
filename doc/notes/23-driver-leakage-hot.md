# Switch drivers leaked at fast_hot

The first in_switch drivers, at minimum length, drew 0.36 uA in power-down at fast_hot, which would nearly have doubled the power-down current.

**Cause.** Subthreshold leakage of wide minimum-length devices at ff, 1.98 V and 85 C.

**Fix.** Every driver that is off in power-down uses L = 0.5 to 1 um, which brought the cell to 23 pA. Only the closing speed suffers, and that path is meant to be slow.
