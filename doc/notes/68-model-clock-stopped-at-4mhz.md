# The model's host clock stopped before release at 4 MHz

The first model run with a 4 MHz clock, on a model with no bias start and nothing to settle, never raised ready, so the wake read no settled window in 440 us.

**Cause.** model_tb's host runs a fixed number of clock cycles, and run_model always asked for 180, the count that carries a 1 MHz clock past RUN. At 4 MHz 180 cycles end 45 us after the start, while release falls 20.6 us after en rises at 30 us, so the sequencer stopped in BYPASS. The transistor fixture already scales its count with the clock.

**Fix.** run_model asks for as many cycles as the transistor fixture gives at the same clock (720 at 4 MHz, 180 at 1 MHz and below). With the parameters of the model bench's tests the model then wakes in 64 us at 4 MHz, which is release at 20.625 us, the next 4 us step of the wake grid and one 40 us period, and a test holds that answer.
