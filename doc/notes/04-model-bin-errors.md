# Fatal model errors in some bins

pfet_01v8 at W = 7 um, L = 8 um stopped the simulation at ff (negative Pclm), and W = 4 um, nf = 2, L = 2 um stopped it at tt (negative Vsat).

**Cause.** A few bins of the kit's pfet_01v8 give unphysical parameters at some corners.

**Fix.** Those devices moved to L = 4 um. Every leaf is now simulated at tt, slow_cold and fast_hot by the sign-off benches, which stop on any model error.
