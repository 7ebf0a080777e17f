# vsum_ref moved 40 mV under the precharge load

**Cause.** The vsum_ref buffer ran at 10 uA and had 13.5 kohm of output resistance, so 3 uA of precharge current moved it 40 mV.

**Fix.** The buffer's tail was raised to 30 uA, which holds the change near 12 mV for 3 uA.
