# The model's wake agreed with the transistors by construction

wake_error_pct read exactly 0 at every corner, and the model's wake against the clock followed the sequencer's count alone, whatever the analog blocks did.

**Cause.** rtl/model.sv held every state at its common mode while bypass was high and started its main loop from rest at release. Its wake was therefore 82.5 clock periods plus the wake grid's step and one period of the tone, which is also the transistors' wake at 1 MHz. A bias start longer than BIAS, a boosted stabilizer too slow for BYPASS or a large release step could not move it.

**Fix.** The model takes four wake parameters from one block run of the channel driven on its control pins at the corner (model_wake in benches/model.py). T_BIAS is the time from the bias_en edge until every bias_gen output stays within 1 % of its value at the end of BIAS. V_BYPASS is outp - outn 0.5 us after precharge falls. TAU_BOOST comes from an 8 nA, 1 us differential kick on the shunt nodes in BYPASS, read where the output's excursion falls from 60 % to 20 %. V_RELEASE is the output's step as bypass falls. In the model nothing amplifies until T_BIAS after bias_en, the output decays with TAU_BOOST in BYPASS, and release leaves its step and the rest of the decay as charge on the summing nodes. The outputs are held within the supply, so an offset that BYPASS cannot remove keeps them on a rail. The model bench compares the two wakes at 1 MHz and at 4 MHz, where BIAS and BYPASS last 8 and 12 us.

The kick's decay is not first order. At tt the output peaks 3 us after the kick ends and overshoots by about 7 % near 80 us, because the boosted loop has a second pole (its phase margin is the bypass_loop_margin row). The 60 % to 20 % reading gives a time constant for the decay as a whole.

T_BIAS first also waited for the output common mode, which gave 8.6, 10.1 and 7.1 us at tt, slow_cold and fast_hot against 4.7, 5.4 and 4.1 us for the bias outputs alone. A wake run of the channel bench's first stage with a 16 MHz clock at slow_cold, made outside signoff on the header and cells of the slow_cold model run, read 48 us on transistors, where release falls 5.2 us after en. The model with the longer T_BIAS read 52 us, because it held the output until the common mode had settled. In the transistors the differential output already follows the input within about 15 mV of offset 1 us after release, while the output common mode is still 150 mV below vocm and the CMFB settles it over the next 4 us. T_BIAS therefore reads the bias outputs only, and the model then reads 48 us there too.

The same kind of run with a 24 MHz clock at slow_cold read 44 us on transistors and 48 us on the model. Release then falls 3.4 us after en, and the transistor output already follows the input about 4.4 us after bias_en, with vbnc, vocm and vsum_ref still settling into their 1 % bands (4.9, 5.1 and 5.4 us). The window that starts 4 us after en passes on transistors, while the model holds its output until 5.5 us after en. Above about 15 MHz the model's wake can therefore read one 4 us step of the wake grid late. Neither clock is bound by a row.
