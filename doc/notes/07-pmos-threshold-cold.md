# No tail headroom at ss, 1.62 V and -40 C

With the input pair's gates at 0.5 V the tail device had almost no Vsd at slow_cold.

**Cause.** Wide pfet_01v8 has a threshold near 1.1 V at ss and -40 C.

**Fix.** The input pair uses L = 0.25 um with 1 um fingers, which lowers its threshold, and vsum_ref is 0.286 vdd. The tail keeps 0.22 V at slow_cold (ac bench, tail_vsd_v).
