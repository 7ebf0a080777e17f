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
     - settle_drift_mv in every settled bench. The ac bench also prints
       short_settle_drift_mv, the drift of the same record cut 40 ms after
       the clock stops, which reads 55 to 107 mV against the 2 mV bound.
   * - R3
     - Rd = n Vt / I is lowest at -40 C, so a stabilizer sized at 85 C
       falls to 43 to 46 deg of margin when cold.
     - Serious
     - k = w1 Rd Cd of at least 1 at -40 C and the lowest f1. One pair,
       f1 near 50 Hz, Cd of 2.8 pF.
     - loop bench, every corner: rd_gohm printed beside pm_stabilizer_deg.
       Run once at ss, -40 C, 1.98 V (signoff sim loop --corner slow_cold
       --at vdd=1.98, schematic): 54.4 deg with Rd of 1.21 Gohm.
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
     - seq bench (tests/seq_tb.sv in Icarus) drops en and rst_n in every
       state with the clock running, held low and held high, and stops the
       clock in BYPASS. The idle bench stops the clock before en falls,
       with the sequencer as the flow's cells in transistors. The flow
       bench times recovery and removal of the clear at the slow and fast
       corners with a 5 % derate.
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
     - pm_cmfb_deg from the loop bench, on the extracted core (101.2 deg at
       tt against 103.9 deg on the schematic).

2. Second review
----------------

A second reading of the plan found five more cases. Each was run on the
channel, which exists as schematics, and the case was confirmed or not by that
run.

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
     - Fixed. in_switch disconnects each Cin array from its pin in OFF,
       BIAS and BYPASS and ties both bottom plates to the pins' own common
       mode. Before it, the offset after release was 100 to 220 mV at
       25 kHz and up to 350 mV at 8 kHz, and at slow_cold the 8 kHz wake was
       never reached.
     - channel bench, every corner: wake on a full-scale tone at three
       release phases at 25 kHz and on a full-scale 8 kHz tone, with
       release_offset_mv and release_offset_8k_mv (now 0.7 to 4.6 mV).
   * - S2
     - After release the pseudo-resistors carry almost nothing, leakage
       lifts the summing nodes and can starve the tail during the settle.
     - Serious
     - stab_cm sinks common-mode current from each shunt node in RUN. Its
       gain to each sink was 6.8 nS at -40 C, so the common mode rose 34 mV
       during the settle at slow_cold and the tail's Vsd dipped to 0.194 V.
       A mirror load now feeds the whole difference of its halves to the
       sinks (30 nS), and the rise is 8.4 mV (V4).
     - ac bench, every corner: sum_cm_peak_v and tail_vsd_min_v over the
       whole settle, and the mismatch run at slow_cold in doc/corners.md.
   * - S3
     - An OTA offset drives the outputs to their limits in BIAS, and the
       boosted stabilizer cannot recentre them within BYPASS.
     - Serious
     - The case failed on the drawn core twice. In the mismatch sample of
       largest negative offset the outputs first stayed 1.06 V apart through
       the whole wake record at every corner, because stab_ota's bias node
       had not settled by release. bias_gen now pulls the nA bias nodes in
       BIAS (the project's note on stab_ota's slow start). Then, at
       slow_cold, the boosted stabilizer overshot and left 545 mV at release,
       because its loop had no phase margin (V7). With both fixes the tt
       samples of largest offset each way (250001, +24.7 mV, and 160001,
       -18.1 mV) wake in 124 us at every corner with 7.2 to 21.4 mV left at
       release, and THD reads -80.9 dBc or better.
     - channel and thd benches at every corner on the two mismatch samples
       of largest output offset of each sign (doc/corners.md, section 4),
       and bypass_loop_margin in the loop bench at every corner.
   * - S4
     - Every bench keeps the 5 pF sampler connected, but it opens during
       each conversion and the common-mode loop then speeds up.
     - Serious
     - Fixed. With the switch open the margins were 37 to 45 deg (main) and
       27 to 48 deg (common mode). Shorter NMOS cascodes and a faster CMFB
       amplifier raised them to 64 to 69 deg and 70 to 75 deg.
     - loop bench, every corner: pm_main_open_deg and pm_cmfb_open_deg,
       held to 45 deg by the project's own rows loop_margin_switch_open and
       cmfb_margin_switch_open.
   * - S5
     - Phase and noise bind on the extracted core, but a models
       configuration judges the schematic.
     - Serious
     - Fixed. The channel configuration gives the ota's extracted netlist
       (Magic's, with each device's fingers merged), so every bench
       simulates it. signoff extracts the GDS in the same run, matches the
       given netlist against the schematic and fails a bench when the file
       is missing.
     - Every channel bench. ac, noise and loop were run at tt on the
       extracted core beside the schematic (README, drawn core).

3. Review of the channel as built
---------------------------------

The channel as built was reviewed once every transistor row held on nominal
devices at the three corners. Each finding below was run on the schematic, and
the run that covers it now is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The untrimmed output offset was not reported. Over the 20 mismatch
       samples of the ac bench at tt it read -66.5 to +47.2 mV (sigma
       31.5 mV), about 95 mV at 3 sigma out of the 1.2 Vpp swing. The nA
       mirrors of stab_ota set it.
     - Serious
     - The ac bench prints out_offset_mv at the settled point. stab_ota's
       fixed source halves to 0.5 nA and its nA mirrors become stacks of
       7 um fingers, which costs 8,100 um2 of gate over the stabilizer
       (the project's note on the stabilizer's nA mirrors). Over 100
       samples on the drawn core the offset reads sigma 8.4 mV at tt
       (-18.1 to +24.7 mV) and 8.4 mV at slow_cold (-18.5 to +24.0 mV),
       so 25 mV at 3 sigma.
       In 20 samples on the schematic, bias_gen's nA sinks for the
       stabilizer gave 4.1 mV of a 7.0 mV sigma.
     - ac bench, 20 samples at every corner in CI, and 100 samples at tt
       and slow_cold in doc/corners.md. The wake with the largest offsets
       is S3.
   * - V2
     - ota had no wire load on its gate nets, and each 100 fF there costs
       about 0.36 nV/rtHz at fast_hot, where the stretch row had 0.8 nV/rtHz
       left. Only about 4 fF of summing-node-to-output coupling a side is
       allowed by the gain row.
     - Moderate
     - 200 fF a gate net until the core was drawn, then the extracted
       netlist. The drawn inputs carry 300 and 296 fF, and no coupling from
       an input to the opposite output is extracted. The stabilizer's
       resizing (V1) took its noise share from 19.7 to 14.0 nV/rtHz.
     - noise bench at fast_hot: 32.84 nV/rtHz on the extracted core against
       31.68 on the schematic (``tools/core_figures.sh``, README section 5).
   * - V3
     - The leakage was fixed in the bench code and of one sign only. At
       -20 pA a side the noise at fast_hot read 37.4 nV/rtHz.
     - Moderate
     - Every bench reads SIGNOFF_ILEAKP and SIGNOFF_ILEAKN, so
       ``signoff sim ... --at ileakp=...`` sets them.
     - leakage sweep at fast_hot from -100 pA to 1 nA in doc/corners.md:
       the high-pass corner reaches 70 Hz at about 70 pA into both summing
       nodes and 73 pA out of them, and the noise reads 36.2 nV/rtHz at
       -20 pA.
   * - V4
     - The tail's Vsd binds at slow_cold, where mismatch was not run. The
       worst of 20 samples dipped to 0.184 V during the settle.
     - Serious
     - stab_cm with a mirror load and a 2 x 6 um pair (S2). The worst of
       100 samples at slow_cold on the drawn core keeps 0.218 V.
     - ac bench, tail_vsd_min_v in the 20 CI samples at every corner and
       the 100 samples at slow_cold in doc/corners.md.
   * - V5
     - Every loop margin came from one method, the asymptotic-gain form of
       closed-loop responses, and the folding nodes carried estimated loads.
     - Moderate
     - The drawn core's own bench ota_loop breaks the loop at both outputs
       with Middlebrook's double injection, on the extracted OTA.
     - core.toml: ota_loop.pm_main_deg 89.39, 88.27 and 90.44 deg at tt,
       slow_cold and fast_hot on the extracted core. On the schematic at tt
       it reads 90.11 deg against 89.83 deg from the loop bench.
   * - V6
     - At slow_cold one mismatch sample ran the CMFB out of range: output
       common mode 0.34 V, 278 mV of offset, phase_25k -1.61 deg. At ss,
       -40 C, 1.98 V one of 20 samples went to 1.81 V the other way.
       bias_gen copied vbp and vbn from opposite branches of its core.
     - Serious
     - vbn is copied from vbp through a replica, the CMFB steers half of
       the top current in both directions, and its tail stays saturated
       (the project's note on the CMFB range under mismatch). The output
       common mode is held to 50 mV of vocm by the row output_cm.
     - output_cm in the 20 CI samples at every corner. At ss, -40 C,
       1.98 V, 20 samples read -5.3 to +20.2 mV of common-mode shift and
       phase_25k down to -0.68 deg (``signoff sim signoff/petacap.toml ac
       --corner slow_cold --at vdd=1.98 --samples 20``, schematic).

   * - V7
     - The loop that BYPASS closes around the boosted stabilizer was never
       measured. A probe at the stabilizers' gates read -10 deg of margin at
       every corner, crossing at 11 to 17 kHz. The e1 node, with the boost
       legs' 39 fingers on it and its RUN current of a few nA, put its pole
       under the crossing. At slow_cold one mismatch sample swung from one
       output limit to the other in BYPASS.
     - Serious
     - The first division is boosted too, 7.5 times, so e1 runs at 7.5
       times its current in BYPASS. The boost legs are two fingers, with
       side 1's through its own small mirror, and Gm rises 22.5 times in
       BYPASS (the project's note on the BYPASS loop margin). With the drawn
       OTA the margin reads 58.6, 60.3 and 56.8 deg at tt, slow_cold and
       fast_hot.
     - loop bench, every corner: pm_bypass_deg, held to 45 deg by the
       project's row bypass_loop_margin. The planted fault
       stab_boost_on_stack, which puts side 1's boost leg back on the output
       stack, reads 42.9 deg at fast_hot and fails that row.

4. Minor findings
-----------------

The stabilizer OTA senses outp - outn, so its own transconductance is half of
Gm. The bias generator has one current output for each load. An idle bench
that runs the sequencer through d_cosim misses the logic's leakage, so the
power-down figure counts only the analog cells until the sequencer is
simulated as the kit's cell transistors. The stabilizer OTA's linear range is
at least 0.3 V. The start-up row is 30 us against 32 BIAS cycles.

5. Crossings
------------

The crossings were run once outside CI by ``make crossings``, which writes
doc/crossings.md with its commands: the ac and loop benches at ss, -40 C,
1.98 V with low passives and at ff, 85 C, 1.62 V with high passives, on the
drawn core, and each leaf's block bench at the same points. Every binding
figure holds there. The phase at 25 kHz is -0.45 and -0.76 deg, the high-pass
corner 54 and 30 Hz, and the smallest margin is 56.1 deg (the boosted loop of
BYPASS, at ss, -40 C, 1.98 V). bias_startup's failed measures in that document are the
band edges that a monotonic start-up never crosses, at the base corners too.

The first run of the block benches showed the OTA's own THD at -50.6 dBc at
ff, 85 C, 1.62 V. The channel's thd bench at ff, 85 C, 1.62 V with low
passives then read -37.9 dBc against -60, since the output stack had run out
of headroom (the project's note on output swing at 1.62 V). vocm, the folding
sinks, the NMOS cascodes and bias_gen's cascode references were changed, and
the case is now the project's row thd_low_supply_hot, -62.7 dBc on the drawn
core in doc/corners.md. With 20 samples at ss, -40 C, 1.98 V on the
schematic, before the core was drawn, the output common mode stays within
-5.3 to +20.2 mV of vocm (V6).

6. Signed-off channel
---------------------

The channel was reviewed again once it was signed off, and six serious
findings were run and repaired. Each fix below was run on the schematic with
the extracted OTA, with ngspice's gmin at 1 fS, and the row or run that
covers it now is named. The figures for the whole channel are in
doc/corners.md, from the runs of ``make corners`` after all six repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ff, 1.62 V, 85 C, mismatch samples of the thd bench read down to
       -57.9 dBc against the specification's -60 dBc, and the deck drove
       1.185 Vpp instead of 1.2 Vpp.
     - Serious
     - bias_gen's cascode references give the cascodes more of the supply
       and vocm sits at 0.565 vdd. The thd bench (benches/thd.py) sets its
       drive from the channel's gain. Over 20 samples THD reads -70.9 to
       -65.4 dBc with output_vpp of at least 1.2016 Vpp, and at ss, 1.62 V,
       85 C, run once outside CI with the same 20 samples, -75.7 to
       -70.7 dBc. The output common mode at fast_hot rises, up to 44.6 mV
       above vocm over 20 samples (the project's notes on output swing
       under mismatch and on THD at ss, 1.62 V, 85 C). In the 100-sample
       corner run one tt sample of 100 reads 50.55 mV, outside the
       project's 50 mV (the project's note on the output common mode of one
       sample in 100). With every leaf drawn a fresh draw read 63.9 mV, and
       the sink replica of bias_gen was made 2.4 % narrower: output_cm then
       reads -7.6 to 29.0 mV and thd_low_supply_hot -70.5 to -66.1 dBc over
       20 samples at fast_hot (the project's note on the output common mode
       on the drawn leaves' draw).
     - thd bench, 20 samples at ff, 1.62 V, 85 C: the project's rows
       thd_low_supply_hot (-63 dBc) and thd_output_swing_low_supply_hot,
       and thd_output_swing at every corner. output_cm at every corner.
   * - W2
     - The CMFB margin was inferred from vocm to cms, whose low-frequency
       ideal is not 1 and which reads feed-forward above the crossing
       (101.2 deg read where a probe gives 75.0 deg).
     - Serious
     - The loop bench breaks the CMFB loop at the gates of XM11 and XM12
       with a Middlebrook double injection, sampler connected and switch
       open. At tt it read 74.4 and 76.8 deg before the W6 divider change,
       and the ota_loop bench read 74.9 deg on the extracted OTA, 0.56 deg
       apart.
     - loop bench at every corner: the rows cmfb_margin and
       cmfb_margin_switch_open. tests/test_loop_probe.py holds the known
       answers of the reading.
   * - W3
     - With the sensor as a series capacitor nothing set the DC of the pins
       in RUN, which drifted 0.37 V/s at fast_hot, and the drift check
       did not watch them.
     - Serious
     - in_switch holds each pin near vsum_ref with a back-to-back pair of
       diode-connected NMOS and raises the pins' common mode to vsum_ref in
       BIAS (W7). The pin band edge is at most 0.13 Hz, and the
       pairs add at most 0.12 nV/rtHz at 8 kHz (the project's note on the
       input pins).
     - ac_sensor bench at every corner: the project's rows
       phase_25k_series_sensor, pin_level_series_sensor and
       pin_band_edge_series_sensor. The pins are settle-drift nets of every
       bench.
   * - W4
     - The model held every state while bypass was high, so its wake was
       clock arithmetic and agreed with the transistors by construction.
     - Serious
     - rtl/model.sv takes a bias-start time, the boosted stabilizer's
       settling and the release step, each fitted at the corner from a
       block run (model_wake in benches/model.py). At 1 and 4 MHz model and
       transistors both read 124 and 64 us at every corner. At 24 MHz, run
       once outside CI at slow_cold, the model reads 48 us against 44 us
       (the project's notes on the model's wake).
     - model bench at every corner: the rows model_wake and
       model_wake_4mhz.
   * - W5
     - At slow_cold with no leakage the ac bench refused to measure,
       because the shunt nodes ramped 0.44 V/s for about a second.
     - Serious
     - The ramp was ngspice's gmin, 1 pS across every junction, not the
       circuit's: with gmin at 1 fS the junctions' own leakage walks the
       shunt nodes 155 mV over about 8 minutes while the outputs move
       0.02 mV. A settle whose .op lands more than 5 mV from its end runs
       again for 3000 s with coarse steps, and every bench prints the DC
       settling time from enable (the project's note on no leakage when
       cold).
     - ac bench with 0 pA a side at every corner: the project's row
       phase_25k_no_leakage. The datasheet gives the DC settling time at
       each corner with 0 and 20 pA.
   * - W6
     - After a rail reset of the ADC's hold capacitor the outputs kept a
       common-mode error that decayed with the CMFB divider's R Ct of
       1.2 us, so a single-ended 12-bit sample needed 6.24 us of track at
       tt.
     - Serious
     - The divider is 1.5 Mohm with 133 fF across each side (R Ct
       0.2 us), drawn in layout/ota.tcl. The gain falls by 0.36 %, and the
       CMFB margin reads about 62 deg (the project's note on the
       common-mode tail).
     - sampler bench at every corner: track_se_rail_us, held to 2 us by the
       project's row sampler_rail_track. The datasheet gives every track
       time with the sampled gain and phase.
   * - W7
     - A tone through the series-capacitor sensor left 586 mV at release,
       stored by the pin precharge and divider.
     - Serious
     - Gate-sensing circuits set the common mode (the project's note on
       the stored sensor signal).
     - channel_sensor bench: row wake_series_sensor.
   * - W8
     - Documents gave first wakes' release offset only; cold, a power-down
       leaves the sensor signal on the pins, and the next wake starts from it.
     - Minor
     - README sections 1 and 4 and the datasheet state it.
     - No bench.

The minor findings were taken as follows. The noise bench adds each
summing node's shot noise, 2qI, and prints its share, which at fast_hot
lifts noise_8k to about 38.5 nV/rtHz. The binding 45 nV/rtHz holds, but the
stretch row noise_8k_stretch of 35 nV/rtHz is now missed at tt and
fast_hot, and it is printed as missed. The datasheet gives the leakage at
which the high-pass corner reaches 70 Hz, from the leakage runs of
``make corners``. The core configuration's pending row for the OTA's loop
gives bias_gen's missing layout as its reason.
