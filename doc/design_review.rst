.. ---------------------------------------------------------------------------
.. design_review.rst   Petacap plan review and its coverage
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit was designed. Each serious finding
below is a case worked through the plan that failed, with the fix taken into
the architecture and the bench or run that now shows it. Figures quoted by the
benches are in the README's results table, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.62 V, -40 C two stacked pseudo-resistor pairs drop up to
       0.9 V at 20 pA, which lifts the summing nodes above 0.6 V and pushes
       the input pair's tail out of saturation.
     - Serious
     - One back-to-back pair per side. stab_cm holds the summing nodes'
       common mode at vsum_ref and the shunt nodes take the drop.
     - ac bench, every corner: prints sum_cm_v, shunt_p_v, shunt_n_v and
       tail_vsd_v after the settle.
   * - R2
     - The operating point takes 0.1 to 0.4 s to form from 20 pA, so a
       bench that measures a few milliseconds after the ramp sees Rd 100 to
       1000 times too high and hides R1.
     - Serious
     - After RUN every bench stops the clock, holds the signal off and
       settles with coarse steps, then prints the drift of the summing and
       shunt nodes over the last 20 ms before it measures.
     - settle_drift_mv in every settled bench. The short-settle run of
       section 2 shows a drift above 2 mV.
   * - R3
     - Rd = n Vt / I is lowest at -40 C, so a stabilizer sized at 85 C
       falls to 43 to 46 deg of margin when cold.
     - Serious
     - k = w1 Rd Cd of at least 1 at -40 C and the lowest f1. One pair,
       f1 near 50 Hz, Cd of 2.8 pF.
     - loop bench, every corner: rd_gohm printed beside pm_stabilizer_deg.
   * - R4
     - Phase taken from the sensor source adds 0.54 deg of lag at 25 kHz
       from the 10 kohm source and the electrode and input capacitance.
     - Serious
     - Gain and phase are judged from the input pins to the output pins.
     - ac bench prints phase_25k_deg (pins) and phase_25k_source_deg.
   * - R5
     - In power-down 20 pA charges the summing and shunt nodes to vdd and
       the stabilizer cannot pull them back within BYPASS, so a wake from a
       long power-down fails while a wake right after the ramp passes.
     - Serious
     - In OFF the precharge and bypass switches hold both nodes at vss,
       BIAS precharges them to vsum_ref, BYPASS boosts the stabilizer.
     - channel bench: wake_us from OFF after the ramp, and
       wake_high_20_20_us and wake_high_20_0_us from both nodes started at
       vdd, at every corner.
   * - R6
     - A host that stops clk before it drops en never powers the channel
       down, since the synchronizer needs a clock.
     - Serious
     - en low clears every flop of the sequencer at once, with a synchronous
       release.
     - tests/seq_clear_tb.sv in Icarus drops en with the clock held low and
       held high. The idle bench stops the clock before en falls.
   * - R7
     - Flicker noise of short NMOS folding sinks adds 60 to 270 nV/rtHz at
       the input.
     - Serious
     - Long folding sinks and an input pair sized against flicker.
     - noise bench prints each device group's share at 8 kHz, every corner.
   * - R8
     - The CMFB divider's pole sits inside the common-mode loop.
     - Serious
     - A MIM capacitor across each divider resistor.
     - pm_cmfb_deg from the loop bench on the schematic. The extracted core
       is not drawn yet.

2. Second review
----------------

A second reading of the plan found five more cases. Each was run on the
channel where the channel exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - During BYPASS the boosted stabilizer high-passes the sensor signal at
       about 16 kHz, and release freezes what it removed as an output
       offset of up to 0.57 V, which clips at 1.62 V.
     - Serious
     - Disconnecting Cin from the pins during BIAS and BYPASS is one way.
       Not built yet.
     - The channel bench wakes with a full-scale 25 kHz tone (1.2 Vpp at
       the output) through wake. Several release phases and 8 kHz are not
       run yet and stand in signoff/pending.
   * - S2
     - After release the pseudo-resistors carry almost nothing, leakage
       lifts the summing nodes and can starve the tail during the settle.
     - Serious
     - stab_cm sinks at least 0.5 nA of common-mode current from each shunt
       node in RUN.
     - The ac bench prints the summing-node common mode after the settle.
   * - S3
     - An OTA offset drives the outputs to their limits in BIAS, and the
       boosted stabilizer cannot recentre them within BYPASS.
     - Serious
     - Boosted stab_ota current of at least 15 nA.
     - Wake with a 3-sigma OTA offset of each sign is not run yet and
       stands in signoff/pending.
   * - S4
     - Every bench keeps the 5 pF sampler connected, but it opens during
       each conversion and the common-mode loop then speeds up.
     - Serious
     - The loop bench runs with the sampler connected and open and reports
       the lower margin.
     - pm_main_deg and pm_cmfb_deg are the lower of the two cases.
   * - S5
     - Phase and noise bind on the extracted core, but a models
       configuration judges the schematic.
     - Serious
     - The ac, mismatch and noise benches must instantiate the OTA netlist
       extracted in the same run and fail when it is missing.
     - Not built yet: the core is not drawn. The rule stands in
       signoff/pending under core_analog.

3. Minor findings
-----------------

The stabilizer OTA senses outp - outn, so its own transconductance is half of
Gm. The bias generator has one current output for each load. An idle bench
that runs the sequencer through d_cosim misses the logic's leakage, so the
power-down figure counts only the analog cells until the sequencer is
simulated as the kit's cell transistors. The stabilizer OTA's linear range is
at least 0.3 V. The start-up row is 30 us against 32 BIAS cycles.
