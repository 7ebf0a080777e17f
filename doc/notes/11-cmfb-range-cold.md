# Outputs collapsed at slow_cold

The output common mode fell to 0.21 V at slow_cold.

**Cause.** The tail and top sources ran about 6 % weak against the folding sinks, because the vbp replica ran at Vsd = Vsg and the L = 2 um NMOS mirror suffered channel-length modulation. The CMFB share could not make up the difference.

**Fix.** A low-voltage cascoded vbp replica, L = 4 um NMOS mirrors, L = 2 um PMOS sources and a larger CMFB share.
