# Petacap

Petacap is a fully differential capacitive-feedback sense amplifier for the
MEMS gyroscope interface of a low-power microcontroller on SKY130. It amplifies
the 8 to 25 kHz sense signal by 10 with 4 pF input and 400 fF feedback MIM
capacitors, so no resistor sits in its gain path, and it drives the 5 pF
sampler of the microcontroller's ADC from 1.62 to 1.98 V and -40 to 85 C. The
DC level of each summing node is held by a pseudo-resistor DC stabilizer, and a
small SystemVerilog sequencer wakes the channel from an enable pin. The
architecture follows A DC Stabilized Fully Differential Amplifier (N. Y. Sun,
M.Eng. thesis, MIT, 2005), sections 2 to 4, recomputed for a 1.8 V supply, a
5 pF load and 400 fF feedback capacitors.

## 1. Design

The signal path and the blocks are shown below.

    sensor --10k--+--[in_switch]--Cin--+--[ota]--+--outp/outn--1k--5 pF (ADC sampler)
              2 pF                     | sum     |
                                       +---Cf----+
                                       |         |
                                       +--[pseudo_res]--vs--Cs--vss
                                       |   Cd, bypass   |  precharge to vsum_ref
                                     ileak              +--[stab_ota] <-- outp - outn (boost in bypass)
                                       |                ^
                                       +-->[stab_cm]----+  summing-node common mode against vsum_ref
    [bias_gen] --> every block                    [seq] --> bias_en, precharge, bypass, ready

The OTA is a folded cascode with a PMOS input pair and a continuous-time
resistive-divider CMFB (1.5 Mohm res_high_po per side with 133 fF across each
resistor). The stabilizer on each side is a low-gm OTA (stab_ota, about
1.2 nS, sensing outp - outn) that charges a 50 pF shunt capacitor, which feeds
the summing node through one back-to-back diode-connected NMOS pair with
2.8 pF of damping capacitance across it. stab_cm holds the common mode of the
two summing nodes at vsum_ref (0.286 vdd), which keeps the input pair's tail in
saturation at ss, 1.62 V and -40 C. While the pseudo-resistors are bypassed,
in_switch disconnects each Cin array from its pin and holds both bottom plates
together at the pins' common mode, which two followers read on their gates (an
NMOS pair for a source that holds the pins high, a PMOS pair from vss up). The
specification's sensor is a differential capacitor, which sets no DC on the
pins and keeps whatever difference a path that held them leaves when it
opens, so nothing in in_switch holds the pins' difference. A back-to-back
diode-connected NMOS pair from each pin to the plates' common node, which is
tied to vsum_ref in OFF and RUN, sets their DC in RUN, and
in BIAS equal currents into both pins raise their common mode to just under
vsum_ref. Release then stores no sample of the sensor signal. A power-down
does, since the pins' diode pairs leave on them the signal of the instant they
stop conducting. Cold, it stays for minutes, and the next wake passes part of
it to the outputs as an offset that the stabilizer removes in RUN. The output
offset that release leaves is given in section 4.

The blocks are listed in the following table.

| Block | Source | Kind |
|---|---|---|
| bias_gen | cells/bias_gen.sch | xschem leaf, cascoded constant-gm generator with start-up and power-down |
| ota | cells/ota.sch | xschem leaf, folded cascode with CMFB |
| stab_ota | cells/stab_ota.sch | xschem leaf, degenerated low-gm OTA with a boost leg |
| stab_cm | cells/stab_cm.sch | xschem leaf, summing-node common-mode control |
| pseudo_res | cells/pseudo_res.sch | xschem leaf, diode pair, bypass and precharge switches with drivers |
| in_switch | cells/in_switch.sch | xschem leaf, input transmission gates, plate shorts and drivers |
| cap_array | cells/cap_array.sch | xschem leaf, every MIM unit of Cin, Cf, Cd and Cs of both sides |
| channel | spice/channel.spice | SPICE above the leaves, with estimated wire loads between them |
| petacap | spice/top.spice | top level, channel and sequencer |
| seq | rtl/seq.sv | synthesisable SystemVerilog |
| petacap, cells | spice/top_cells.spice | top level for the idle bench, with the sequencer as the flow's kit cells in transistors |
| model | rtl/model.sv | real-number SystemVerilog model of the channel, woken by rtl/seq.sv |

Each leaf schematic is typed out by cells/mksch.py from its device table
cells/NAME.cell, which holds the reason for every size beside the device.
cap_array's table, 116 repeated units, is itself typed out by cells/mkcaps.sh.
The schematics are netlisted by xschem. Every leaf is drawn (section 5), and
every bench simulates the leaves as extracted from their layouts.

## 2. Pins

The IP's pins are given in the following table.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | sensor electrodes, capacitively coupled |
| outp, outn | output | to the ADC sampler, common mode 0.565 vdd (0.92 V at 1.62 V) |
| en | input | 1.8 V CMOS, high wakes the channel, low powers it down without a clock |
| clk | input | 1 MHz nominal, needed only to wake |
| rst_n | input | sequencer reset, active low |
| ready | output | high in RUN |

## 3. Operation

On a rising en the sequencer synchronizes en over two clock cycles, then holds
BIAS for 32 cycles (bias on, summing and shunt nodes precharged to vsum_ref),
BYPASS for 48 cycles (pseudo-resistors shorted, stabilizer boosted) and then
releases into RUN. At 1 MHz the release falls about 82 us after the enable
edge, and the output is within 1 % and 1 deg of its settled response about
124 us after that edge, with the resistive fixture and with the capacitive
sensor driven through the wake. A low en clears every flop of the sequencer
at once, so the channel powers down with the clock stopped. In OFF every
current source is off, the dividers are open and the bypass and precharge
switches hold the summing and shunt nodes at vss, so leakage cannot charge
them. The Cin plates are held at vss too, and a capacitive sensor's pins rest
near vss through their diode pairs. In BIAS in_switch raises the pins' common
mode and the plates follow it, and in BYPASS the plates keep following it, so
they join the pins at their level at release.

The states are given in the following table.

| State | bias_en | precharge | bypass | ready |
|---|---|---|---|---|
| OFF | 0 | 1 | 1 | 0 |
| BIAS | 1 | 1 | 1 | 0 |
| BYPASS | 1 | 0 | 1 | 0 |
| RUN | 1 | 0 | 0 | 1 |

## 4. Results

Every leaf in every channel bench is drawn, as Magic extracts it from
layout/NAME.tcl with each device's fingers merged (section 5). Every figure
in the table comes from the `signoff run signoff/petacap.toml` that .ci/run
ran in a clean clone of revision 88ef602 with an empty HOME. That run passed
369 tests and ended SIGNOFF PASS for both configurations with signoff/pending
empty, in 39 minutes on 8 cores with nothing else running, over the 30
minutes CI aims for; later revisions change only documents, the wording of
the datasheet generator and the Makefile's corners target, none of which CI
runs. Every petacap row was met, and only the stretch row noise_8k_stretch
was missed (38.35 nV/rtHz at fast_hot). The two configurations run side by
side in `make signoff`. The corners are tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and
fast_hot (ff, 1.98 V, 85 C, low), and the mismatch rows run 20 fixed-seed
samples at each corner they bind. The results are given in the following
table, where a blank cell is a corner that the row does not bind. The table
is written by `make datasheet` from the same run as doc/datasheet.md. The
rows from loop_margin_switch_open on are the project's own, and
thd_low_supply_hot holds -63 dBc, 3 dB inside the specification's -60 dBc.

<!-- results table: generated by tools/datasheet.py (make datasheet) -->
| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gain_typical | 9.8 to 10.2 | V/V | 9.851 |  |  |
| gain | 9.8 to 10.2 | V/V | 9.851 | 9.868 | 9.829 |
| phase_8k | -1 to 1 | deg | -0.1194 | -0.1739 | -0.0633 |
| phase_25k | -1 to 1 | deg | -0.6061 | -0.6532 | -0.5761 |
| phase_8k_mismatch | -1 to 1 | deg | -0.1555 to -0.09659 (20 samples) | -0.2203 to -0.1477 (20 samples) | -0.09522 to -0.04252 (20 samples) |
| phase_25k_mismatch | -1 to 1 | deg | -0.6834 to -0.5657 (20 samples) | -0.7546 to -0.6059 (20 samples) | -0.6372 to -0.541 (20 samples) |
| highpass | at most 70 | Hz | 38.5 | 32.22 | 48.55 |
| phase_drift_25k | at most 0.5 (stretch) | deg | 0.042 | 0.007 | 0.056 |
| noise_8k | at most 45 | nV/rtHz | 35.58 | 32.26 | 38.35 |
| noise_8k_stretch | at most 35 (stretch) | nV/rtHz | 35.58 | 32.26 | 38.35 |
| thd | at most -60 | dBc | -84.19 | -86.97 | -82.31 |
| wake | at most 200 | us | 124 | 124 | 124 |
| supply_current | at most 1.6 | mA | 0.5703 |  |  |
| powerdown_current | at most 1 | uA |  |  | 0.4296 |
| loop_margin | at least 45 | deg | 87.35 | 85.41 | 88.32 |
| cmfb_margin | at least 45 | deg | 64.68 | 66.43 | 63 |
| stabilizer_margin | at least 45 | deg | 58.27 | 50.49 | 67.06 |
| startup | at most 30 | us | 4.409 | 4.921 | 3.932 |
| model_wake | at most 15 | % | 0 | 0 | 0 |
| sequencer_bench | at most 0 |  | 0 |  |  |
| sequencer_reset | at most 0 |  | 0 |  |  |
| flow_setup | at least 0 | ns | 497.3 |  |  |
| flow_hold | at least 0 | ns | 0.107 |  |  |
| flow_route | at most 0 |  | 0 |  |  |
| loop_margin_switch_open | at least 45 | deg | 56 | 60.19 | 56 |
| cmfb_margin_switch_open | at least 45 | deg | 83.31 | 86.33 | 82.35 |
| output_cm | -50 to 50 | mV | -9.536 to 12.64 (20 samples) | -21.12 to 6.795 (20 samples) | -0.9395 to 19.59 (20 samples) |
| thd_low_supply_hot | at most -63 | dBc |  |  | -70.51 to -66.13 (20 samples) |
| thd_output_swing | at least 1.2 | Vpp | 1.203 | 1.203 | 1.203 |
| thd_output_swing_low_supply_hot | at least 1.2 | Vpp |  |  | 1.202 to 1.202 (20 samples) |
| bypass_loop_margin | at least 45 | deg | 59.17 | 60.43 | 57.75 |
| phase_25k_no_leakage | -1 to 1 | deg | -0.6063 | -0.6466 | -0.5763 |
| sampler_rail_track | at most 2 | us | 1.45 | 1.67 | 1.238 |
| model_wake_4mhz | at most 15 | % | 0 | 0 | 0 |
| phase_25k_series_sensor | -1 to 1 | deg | -0.6053 | -0.6259 | -0.5759 |
| pin_level_series_sensor | 0.4 to 1.2 | V | 0.6025 | 0.6333 | 0.6846 |
| pin_band_edge_series_sensor | at most 14 | Hz | 0.003143 | 0.00018 | 0.1883 |
| wake_series_sensor | at most 200 | us | 124 | 124 | 124 |
<!-- end of results table -->

With the specification's sensor, 2 pF in series with each pin, and a
full-scale 25 kHz tone through the wake, released near a peak of the tone at
tone phases 0 and 180 deg, the channel_sensor bench wakes in 124 us at every
corner (row wake_series_sensor; figures of this paragraph from the nominal
part of the corner run below), judged against the settled response from the
pins and from the sensor's drive. The largest output offset of a fit after
release reads 17.5 and 7.9 mV at tt, 17.9 and 9.1 mV at slow_cold and 31.2
and 42.6 mV at fast_hot, for the two phases; the stabilizer removes it in RUN.
The crossings run (doc/crossings.md) reads the same 124 us at ff, 1.62 V,
85 C, with 59.3 and 67.9 mV after release, and at ss, 1.98 V, -40 C, with
19.6 and 8.4 mV. These are first wakes. A wake that follows a power-down at
slow_cold starts from the difference that the power-down left on the pins, and
release then leaves a larger offset. The crossings run is `make crossings`
begun on revision f259d3c, with this revision's leaves. Its in_switch block
bench still read the series switch by a DC sweep, whose operating points
failed at ss, 1.98 V, -40 C, so ron_max_ohm (704.6 kohm), lag_25k_deg and
noise_worst_nv there are that failure; the block bench now reads the switch
on a slow ramp (97 ohm there), and the crossings run was not repeated for
time. With the resistive fixture release leaves 1.2, 2.3 and 1.5 mV at tt,
slow_cold and fast_hot on a full-scale 25 kHz tone. The release offset under
mismatch is given in section 8.

The untrimmed differential output offset, v(outp) - v(outn) at the settled
point, is given in the following table from the 20 fixed-seed samples of the
ac bench at tt and slow_cold of the corner run, `make corners
CORNER_SAMPLES=20` on revision 88ef602 with every leaf drawn, which
doc/corners.md gives in full. The flow and idle benches of its nominal part
failed on the first call, since the corners target did not build the flow
then, and ran on a second call with --reuse after `make flow`. The sample
sigma is given.

| Corner | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| tt | 0.2 mV | 10.1 mV | -14.0 mV | +19.7 mV |
| slow_cold | 0.1 mV | 9.6 mV | -16.3 mV | +19.6 mV |

The same samples give phase_25k down to -0.774 deg at slow_cold and the
tail's Vsd down to 0.223 V during the settle at slow_cold. The output common
mode sits -36.4 to +13.1 mV from vocm, 0.1 mV below it on average at tt and
9.7 mV below it at slow_cold, since the sink replica of bias_gen is trimmed
(doc/notes/85-output-cm-fresh-draw.md). With equal leakage into both summing
nodes at fast_hot the high-pass corner reaches 70 Hz at about 80 pA into
them, and at 89 pA out of them. The noise at 8 kHz at fast_hot, which counts
each leakage source's shot noise, reads 31.4 nV/rtHz with no leakage,
38.4 nV/rtHz at 20 pA and 39.4 nV/rtHz at -20 pA.

The corner run's nominal part prints figures that no row binds. Wake from
summing and shunt nodes started at vdd reads 124 us at every corner, with
20/20 and 20/0 pA. On a full-scale 8 kHz tone it reads 212.5 us, which is the
release plus one 125 us fit period, and release leaves 2.7, 2.1 and 3.8 mV
at tt, slow_cold and fast_hot with the resistive fixture. The supply current
is 0.42 mA at slow_cold and 0.75 mA at fast_hot. The idle bench, which CI
runs at fast_hot only, reads 0.039 uA at slow_cold and 0.0073 uA at tt.

The power-down current counts the logic too. The idle bench simulates the
sequencer as the routed netlist of its flow (section 7) in the transistors of
the kit's cell views, driven by the host model on its input cells, with its
output cells on the channel's control nets. Its 59 cells with devices hold 710
transistors and the tie cell's two resistors, and the 143 fill and 16 tap cells
that the flow placed have none.
The CI run above reads 0.4296 uA at fast_hot. Before in_switch gained its pin
circuits, `signoff sim signoff/petacap.toml idle --corner fast_hot` read
0.3928 uA with the cells, against 0.3834 uA with the sequencer in d_cosim, so
the logic leaks about 9 nA at ff, 1.98 V and 85 C; that comparison was not
run again. The run took about 130 s against 39 s. Note that the kit's Liberty
at ff, 1.95 V and 100 C sums to 774 nW of leakage for the same cells (about
0.4 uA), so the figure rests on the kit's SPICE models. Even that Liberty
figure added to the 0.4296 uA of the CI run stays under the 1 uA limit. The
other benches keep the sequencer in d_cosim (spice/top.spice).

## 5. Drawn leaves

Every leaf is drawn by its own Magic script, layout/NAME.tcl, which runs in
batch and places the kit's device generators with straight metal links, no
router. Each schematic device is split into units of the schematic's own
finger width, length and finger count, so the layout and the device table
hold the same devices. The leaves and the matching each one is drawn with are
the following.

- ota: the input pair in two rows of eight 100-finger units, XM1 and XM2
  alternating and crossed between the rows, with a dummy at each end, inside
  an n-tap ring tied to tail. The folding sinks in four interdigitated rows
  around two channels with a tap strip between the middle rows, then the NMOS
  cascodes with the CMFB pair on both sides, the two mirrored CMFB dividers
  and their capacitors, and the PMOS rows. Every n-side net leaves on a trunk
  at the left and its p-side twin at the same distance on the right.
- cap_array: every MIM unit of the channel. The summing array is six rows of
  six 14 um units inside a ring of 28 shorted dummies. Each unit is paired
  with its image half a turn about the centre, so Cin and Cd of both sides
  share the array's centroid, and the two Cf units sit on one diagonal beside
  it. Top plates (the summing nodes) rise on metal4 straps in the gaps
  between columns, sump in the odd gaps and sumn in the even ones, with an
  open strap that gives sumn the same wiring as sump. Bottom plates drop to
  metal2 buses in the channels between rows. The shunt array below it holds
  80 units of 25 um, vsp on the left half and vsn on the right, on one
  metal3 sheet at vss. The kit's generator draws at most 30 by 30 um, so each
  5 pF of the shunt is four 25 um units in the schematic too.
- bias_gen: the NMOS 1:4 core pair and its copies (XM8, XM9, XM11, XM17,
  XM20) in 44 units over four rows of 11 around two channels, the lower two
  rows reversed above, so all five share one centroid. The PMOS core pair and
  vbnc source (XM3, XM4, XM12) in two rows of six units, XM14 interdigitated
  with its replica XM18, the reference buffer's pair (XM56, XM57) symmetric
  in its own n-well, and the three nA sink stacks side by side in one
  orientation. The long divider resistors are equal series strips.
- stab_ota: the input pair XM6 XM7 XM7 XM6 with dummies, the tails around it,
  the eight degeneration strips alternating between the two halves, the
  divider diodes XM8 and XM9 in two mirrored rows with the first division's
  copies in their centre, and the second division's copies and the boost
  legs cross-coupled beside XM12 and XM13. The nets of the boosted loop rise
  on metal3 spines through the middle, which keeps their wiring short
  (doc/notes/78-stab-bypass-wiring.md).
- stab_cm: the sense row XM5 XM3 XM4 XM6 in its own n-well on tail, the
  mirror pair in the middle of its NMOS row between the halves of XM8, and
  the bias sources interleaved over two rows.
- pseudo_res: the two diodes of a side as identical units side by side, with
  the summing node on each unit's middle stripe, the fewest junctions on that
  node.
- in_switch: the series NMOS XM1 and XM3 side by side, each in an isolated
  p-well (deep n-well, n-well ring to vdd, the pin's p-tap ring inside), the
  series PMOS in n-wells on their pins, every other p and n pair adjacent in
  one orientation, and the pins and plates in the track order cinp inp vdd
  inn cinn in every channel, with equal pin buses, so the pins are shielded
  from each other by a supply. The pull-up's sense quad and the PMOS
  follower's quad each sit in an n-well of their own on their tail, with the
  pin-sense devices in the middle (XM34 XM32 XM33 XM35), the NMOS follower is
  interdigitated the same way, and the pull-up's outputs XM40 and XM41 stand
  side by side beside their mirror diode.

Each leaf's size, device count and extracted wiring are given in the
following table, from build/gds and build/extracted of the CI run that
section 4 names. Magic's netlist holds one transistor for every finger, and
the merged netlist, which every bench simulates, one for every schematic
device and one for each net's shorted dummies (tools/merge_fingers.py). The
wiring is the sum of the merged netlist's capacitors.

| Leaf | Size (um) | Area (um^2) | Devices (Magic, merged) | Wiring (fF) | Nets that matter |
|---|---|---|---|---|---|
| ota | 501.2 x 166.6 | 83,508 | 2,108, 36 | 6,838 | inp, inn 296 and 292 fF (8.5 fF between them), no coupling to an output |
| cap_array | 242.0 x 461.8 | 111,898 | 144 MIM units, 116 and 28 dummies | 6,109 | sump, sumn 69 and 66 fF to vss; 1.1 fF from each to the other side's output |
| bias_gen | 340.4 x 143.0 | 48,703 | 894, 113 | 4,864 | ng 849 fF, vbp 278 fF, vpg 276 fF |
| stab_ota | 282.0 x 160.5 | 45,295 | 345, 55 | 4,525 | d1, d2 319 and 301 fF, f1b 21 fF |
| stab_cm | 181.3 x 58.8 | 10,684 | 87, 10 | 1,082 | sum_p, sum_n 3.3 fF each, cmc 106 fF |
| pseudo_res | 36.1 x 34.9 | 1,264 | 14, 12 | 97 | sum 8.4 fF, 2.32 um^2 of junction |
| in_switch | 225.3 x 101.7 | 22,918 | 118, 58 | 1,686 | inp, inn 136 and 133 fF, 1.8 fF between them, mid 102 fF |

The leaves cover 0.324 mm^2 before the channel is assembled. The summing
node of each side carries about 0.40 pF of extracted wiring from the leaves
beside the MIM units themselves, 0.30 pF of it in the OTA's input wiring and
0.09 pF in the array, and
spice/channel.spice adds 10 fF for the wiring between the leaves, which stays
estimated until the channel is drawn. Magic's sky130 rules count metal4 over
metal3 inside every MIM unit as well, so each extracted unit reads 4.7 %
above the device (doc/notes/83-mim-extraction-counts-metal4.md): 18.5 fF of
the coupling between each summing node and its own output is that excess on
the Cf unit, and Cin/Cf is unchanged by it. The picture doc/leaves_layout.png
shows the leaves left to right in the table's order (tools/layout_png.py,
which `make datasheet` runs).

`signoff run signoff/core.toml` checks every leaf: both DRC decks (KLayout
and Magic's full rules), LVS of each leaf against its schematic, the
extraction, and the seven locked rows, each on the channel with every leaf
drawn. The core's planted faults are two slips in the layout scripts, an
input-pair unit's drain on the wrong bus in the OTA (pair_unit_drain) and a
Cin unit of one side given to the other in the array's pattern
(cap_unit_side), and LVS refuses both. The results of the CI run of revision
88ef602 are given in the following table.

| Row | Leaf | Figure | Limit | Worst | Where |
|---|---|---|---|---|---|
| ota_loop_margin | ota | ota_loop.pm_main_deg | at least 45 deg | 84.82 deg | slow_cold |
| bias_startup | bias_gen | startup.bias_start_us | at most 30 us | 4.921 us | slow_cold |
| stabilizer_loop_margin | stab_ota | loop.pm_stab_diff_deg | at least 45 deg | 50.49 deg | slow_cold |
| summing_cm_margin | stab_cm | loop.pm_stab_cm_deg | at least 45 deg | 63.38 deg | slow_cold |
| highpass_drawn | pseudo_res | ac.highpass_hz | at most 70 Hz | 48.55 Hz | fast_hot |
| wake_drawn | in_switch | channel.wake_us | at most 200 us | 124 us | every corner |
| phase_25k_drawn | cap_array | ac.phase_25k_deg | -1 to 1 deg | -0.6532 deg | slow_cold |
| DRC, both decks | every leaf | | no violation | none | |
| LVS | every leaf | | match | match | |
| planted faults | ota, cap_array | | caught | both by LVS | |

The channel's own planted faults in petacap.toml now patch a drawn leaf and
its schematic together (bias_start_inverted, stab_boost_on_stack and
stab_first_division_doubled), so that the slip is in the netlist that the
benches simulate.

The figures that moved with the drawn leaves are given in the following
table. The drawn column comes from `make corners` (40 samples a corner) and
`make crossings` on the leaves of revision 63bd042, every one extracted,
before in_switch gained its pin circuits; doc/corners.md now holds the corner
run of revision 88ef602 (section 4). The earlier column comes from the same commands on
revision f5e6711, where only the OTA was drawn and every other leaf was its
schematic with estimated wire loads (100 samples a corner). The drawn
bias_gen also has its sink replica 2.4 % narrower
(doc/notes/85-output-cm-fresh-draw.md), which is what moved the output
common mode.

| Figure | Run | Earlier (OTA drawn) | Drawn leaves |
|---|---|---|---|
| phase_25k, slow_cold | corners, nominal | -0.6464 deg | -0.6533 deg |
| phase_25k, slow_cold | corners, samples, least | -0.744 deg | -0.7737 deg |
| phase_25k, ss, -40 C, 1.98 V | crossings | -0.4458 deg | -0.4524 deg |
| phase_25k, ff, 85 C, 1.62 V | crossings | -0.7493 deg | -0.7591 deg |
| noise_8k, fast_hot | corners, nominal | 38.45 nV/rtHz | 38.35 nV/rtHz |
| noise_8k, tt | corners, nominal | 35.95 nV/rtHz | 35.58 nV/rtHz |
| highpass, tt / fast_hot | corners, nominal | 40.67 / 52.00 Hz | 38.50 / 48.55 Hz |
| highpass of 70 Hz, fast_hot | corners, leakage sweep | at -74.8 and +70.2 pA | at -89.4 and +80 pA |
| highpass, ss, -40 C, 1.98 V | crossings | 55.1 Hz | 52.02 Hz |
| gain_25k, tt / fast_hot | corners, nominal | 9.873 / 9.855 | 9.851 / 9.829 |
| output offset sigma, tt / slow_cold | corners, samples | 8.4 / 8.4 mV | 8.55 / 8.43 mV |
| output offset, least to greatest | corners, samples | -18.4 to +24.7 mV | -16.3 to +19.7 mV |
| output common mode from vocm, mean at tt | corners, samples | 23.2 mV | 0.1 mV |
| output common mode from vocm, least to greatest | corners, samples | -12.3 to +50.6 mV | -36.4 to +18.8 mV |

The phase at 25 kHz moves by under 0.03 deg, the noise by under 0.4 nV/rtHz,
and the extracted MIM units' 4.7 % excess lowers the high-pass corner by
about 5 %. The gain lost 0.2 to 0.3 %, most of it through the array's
coupling of each summing node to the other side's plates, and at fast_hot it
keeps 0.3 % to its row (doc/notes/86-summing-node-cross-coupling.md). Each
design failure met while drawing has its note in doc/notes, 73 to 86.

## 6. Benches

Every bench ramps the supply from 0 V, injects 20 pA into each summing node,
drives the inputs through the sensor model (10 kohm per side and 2 pF per
electrode) and loads each output with 5 pF through 1 kohm. The sequencer wakes
the channel from its pins, then the clock stops, the signal is held off and
the channel settles for 0.6 s with coarse steps. The drift of the summing
nodes, shunt nodes and input pins over the last 20 ms is printed before
anything is measured. A settle whose nodes still move more than 2 mV there,
or whose .op lands more than 5 mV from its end, is run again for 3000 s with
coarse steps, which happens with no leakage when cold
(doc/notes/70-no-leakage-cold.md). The stabilizer's DC settling time from
enable is printed as dc_settle_ms. ngspice's gmin is set to 1 fS, below the
kit's own junction leakage, because its default of 1 pS across every junction
adds tens of pA to the gigaohm shunt nodes. The .ac and .noise runs rebuild
the channel with its controls at their RUN levels and take the end of the
settle as .nodeset, and they print how far their operating point lands from
it (op_match_mv). A .op that lands more than 5 mV away runs once more, with
50000 Newton steps for the series-capacitor sensor and with a 1e15 ohm shunt
on every node for the resistive fixture, and fails if it lands away again
(doc/notes/88-newton-steps-on-every-deck.md). Gain and phase are judged from the input pins to the output
pins. The startup bench's initial point at slow_cold, with one channel at
0 V of supply and the other powered with bias_en low, is found only by
ngspice's transient op after gmin and source stepping fail, which signoff
notes in its run (CI run of revision f5e6711). Its log shows the unpowered
channel's nodes within about 10 mV of 0 V; the powered channel has 20 us
before its enable edge to settle. In the same run the initial point of the
ac bench's settle in 4 of the 20 slow_cold mismatch samples and of the model
bench's wake deck at slow_cold fall back the same way, out of 726 ngspice
logs; those decks start from a supply ramp and are judged after it.

The benches are listed in the following table.

| Bench | Source | Figures |
|---|---|---|
| channel | benches/channel.py | gain_25k, wake_us, idd_ma, and wake from summing and shunt nodes started at vdd |
| channel_sensor | benches/channel.py --sensor series | wake_us with the sensor as 2 pF in series with each pin and a full-scale tone through the wake, at two release phases and against the response from the pins and from the drive, and release_offset_mv |
| ac | benches/ac.py | phase_8k_deg, phase_25k_deg, highpass_hz, headroom at the settled point |
| ac_sensor | benches/ac.py --sensor series | the ac figures with the sensor as 2 pF in series with each pin, pin_cm_v, pin_drift_mv and pin_highpass_hz |
| noise | benches/noise.py | noise_8k_nv, each device group's share, and the share of the leakage's shot noise |
| noise_sensor | benches/noise.py --sensor series | the noise figures with the sensor as 2 pF in series with each pin |
| thd | benches/thd.py | thd_dbc over 16 of 20 periods after the settle, with the drive set from the channel's own 25 kHz gain so that the output is just above 1.2 Vpp (output_vpp) |
| idle | benches/idle.sp | ipd_ua, clock stopped before en falls, sequencer as kit cells (spice/top_cells.spice) |
| loop | benches/loop.py | pm_main_deg, pm_cmfb_deg (sampler connected and switch open), pm_stabilizer_deg, pm_bypass_deg, rd_gohm |
| sampler | benches/sampler.py | track_{diff,se}_{cm,rail}_us, the shortest track time for 12-bit samples through the ADC's switched 5 pF, with the sampled sine's gain and phase |
| startup | benches/startup.sp, benches/startup_post.py | bias_start_us from a supply ramp and from an enable edge |
| drift | benches/drift.py | phase_drift_25k_deg from -40 to 85 C |
| seq | benches/seq.py | failures from tests/seq_tb.sv, unknown_outputs from tests/seq_reset_tb.sv, in Icarus |
| flow | benches/flow.py | setup_slack_ns, hold_slack_ns, route_violations from the reports of `make flow` |
| model | benches/model.py | wake_error_pct, the model's gain_25k, phase_8k_deg, phase_25k_deg, highpass_hz and wake beside the transistors', and the fitted parameters |

The loop margins are read from closed-loop responses with no element inserted
into the channel: the main loop from H = -(Cin/Cf) T/(1+T), the summing-node
common-mode loop from the tracking of a reference into which a test current
is injected, and the differential stabilizer from H = H0/(1+T). The CMFB loop
is broken at the gates of the OTA's top sources (XM11 and XM12) by a
Middlebrook double injection, a series voltage source and a shunt current
source in turn, with the sampler connected and with its switch open. The
boosted stabilizer loop of BYPASS has no closed-loop reading, since the
inputs are switched off then, so the bench breaks it at the stabilizers'
gates with a series source on each side. Both probes sit in a copy of
spice/channel.spice that the bench writes into its deck
(tests/test_loop_probe.py). The ota_loop bench reads the same CMFB loop on
the extracted OTA alone, around its feedback capacitors and the sampler. The measurements that turn
simulator output into figures are in tools/measure.py, with known-answer tests
in tests/test_measure.py. The noise of a clocked circuit is not simulated:
ngspice's devices are silent in transient, and the noise figure comes from
.noise at the settled point.

The seq bench is a logic simulation with no supply ramp and no corner. Its
testbench runs rtl/seq.sv beside the real-number model, counts clock edges from
the first one that samples en high, and expects bias_en to rise at edge 3,
precharge to fall at edge 35 and bypass and ready to change at edge 83. It
drops en and rst_n after 0 to 90 edges with the clock running, held low and
held high, and requires the outputs at OFF within 1 ns with no clock edge and
an exact wake afterwards. The model's output must stay at vss in OFF and at
VOCM in BYPASS, and 100 us after ready a four-period sine fit at 25 kHz must
give an inverting gain within 5 % of 10 and within 3 deg of inversion. The
reset test asserts rst_n with en and clk unknown and counts every unknown
output of seq and of the model's ready.

The real-number model of the channel, rtl/model.sv, balances the charge on
the summing nodes with the OTA's finite gain, closes the main loop as a
first-order lag and feeds the stabilizer back through Rd and Cd. It is woken
by the same rtl/seq.sv. Nothing amplifies until a bias-start time after
bias_en rises. The output then holds its BIAS value while precharge is high,
decays with the boosted stabilizer's time constant in BYPASS and takes the
release step as bypass falls, and whatever is left becomes charge on the
summing nodes for the stabilizer to remove in RUN. Both outputs stay within
the supply, so an offset that BYPASS does not remove holds them on a rail.

The model bench fits the model at each corner from short block runs: the
OTA in its feedback network, the pseudo-resistors at the bench leakage, both
stab_ota in RUN, the capacitor arrays of cap_array read at 1 MHz from the
netlist the bench is given, and the channel driven on its own control pins for the
wake (model_wake), with the sensor as series capacitors and a full-scale 25 kHz
tone from t = 0, so that bypass falls near a peak of the tone. The wake
parameters are given in the following table.

| Parameter | Block run reading |
|---|---|
| T_BIAS | bias_en edge until every bias_gen output stays within 1 % of its value at the end of BIAS |
| V_BYPASS | outp - outn 0.5 us after precharge falls |
| TAU_BOOST | decay of an 8 nA, 1 us differential kick on the shunt nodes in BYPASS, from 60 % to 20 % of its peak |
| V_RELEASE | offset of a one-period fit to outp - outn from 5 us after bypass falls, less outp - outn just before |

The output common mode is left out of T_BIAS, because the channel amplifies
within 1 % before its CMFB has settled (doc/notes/69-model-wake-by-construction.md).
The bench then runs the model in Icarus
(benches/model_tb.sv) and the transistor channel on the channel_sensor
bench's wake at tone phase 0, with a 1 MHz and a 4 MHz clock, the model's tone
at the transistors' pin amplitude. model_wake holds the two wake times
within 15 % at 1 MHz and the project's row model_wake_4mhz does the same at
4 MHz, where BIAS and BYPASS last 8 and 12 us. A wake that does not settle
within the record counts as none. Two that do not wake agree, and if only
one of the two wakes, or wakes within 200 us, the error reads 100 %. Records
too long for CI use the model and are listed in doc/model.md, which `make
model-records` writes.

The model bench's figures are given in the following table as model /
transistors, from the model bench of the corner run's nominal part that
section 4 describes (revision 88ef602, every leaf extracted, nominal
devices). The transistor gain and phases come from the
settled .ac with the series-capacitor sensor, and each wake from the
channel_sensor bench's wake at tone phase 0. The model's 25 kHz phase lies
0.02 to 0.03 deg above the transistors', because one pole stands for the
stab_ota's lag (doc/notes/55-model-stabilizer-lead.md).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| wake_us | 124 / 124 | 124 / 124 | 124 / 124 |
| wake_error_pct | 0 | 0 | 0 |
| wake_4mhz_us | 64 / 64 | 64 / 64 | 64 / 64 |
| wake_4mhz_error_pct | 0 | 0 | 0 |
| gain_25k | 9.87 / 9.853 | 9.886 / 9.87 | 9.849 / 9.832 |
| phase_8k_deg | -0.120 / -0.119 | -0.165 / -0.165 | -0.064 / -0.063 |
| phase_25k_deg | -0.585 / -0.605 | -0.602 / -0.626 | -0.552 / -0.576 |
| highpass_hz | 38.67 / 38.5 | 32.32 / 32.22 | 50.96 / 48.55 |
| T_BIAS | 4.45 us | 4.89 us | 3.92 us |
| V_BYPASS | -0.088 mV | 0.091 mV | -0.12 mV |
| TAU_BOOST | 4.91 us | 6.75 us | 3.68 us |
| V_RELEASE | 10.3 mV | 9.96 mV | 17.9 mV |

Both wakes are still set by the clock at these corners. At 4 MHz release
falls 20.6 us after en and the bias is up 0.6 us plus T_BIAS after en, so
both read the release, the next 4 us step of the wake grid and one 40 us
period. The release step V_RELEASE is read 5 us after bypass falls, with
the sensor's series capacitors and a full-scale tone through the wake,
released near a peak of the tone, and the stabilizer removes it in RUN. The
model's wake leaves the clock once
T_BIAS exceeds 80 clock periods, above about 15 MHz at slow_cold.

The planted fault stab_first_division_doubled gives the stab_ota's first
division four fingers where it has two, which doubles its Gm. On a copy with
the patch, `signoff sim signoff/petacap.toml ac --corner
tt,slow_cold,fast_hot --samples 0` read highpass_hz at 80.3, 59.1 and
119.0 Hz, so the highpass row fails, and the model bench at tt read the
model's high-pass corner at 79.5 Hz against 40.9 Hz without the patch.

The design review of the plan and the run that covers each finding are in
doc/design_review.rst. Each design failure met on the way is a short note in
doc/notes.

## 7. Use

The project needs ngspice, xschem, Icarus Verilog, Magic, OpenROAD, Yosys,
KLayout, the OpenROAD flow scripts under FLOW_HOME, Python 3 with numpy and
pytest, the SKY130 kit under PDK_ROOT, and the `signoff` command, which judges
the benches against the specification. Only a run whose last line is SIGNOFF
PASS is signed off. While items stand in signoff/pending the verdict is
SIGNOFF OPEN or SIGNOFF FAIL.

    make typ     # the whole channel at tt: wake, gain and phase at 8 and 25 kHz
    make core       # the drawn leaves: layout, DRC, LVS, extraction, their own rows, benches beside the schematic
    make corners    # every bench at every corner, 100 mismatch samples, leakage sweep (doc/corners.md)
    make crossings  # ac, loop and channel_sensor at crossed supply, temperature and passives, block benches (doc/crossings.md)
    make seq        # sequencer testbench and reset test in Icarus, with their counts
    make flow       # the sequencer through the sky130hd flow, its timing and its cell netlist
    make model      # model bench at tt: fit from block runs, model beside transistors
    make model-records  # records from the model: response, temperature, wake against clock (doc/model.md)
    make datasheet  # doc/datasheet.md, its plots and the results table above, from the last runs
    make test       # netlists, sequencer, flow, measurement tests, signoff run, open items

`make typ` runs the channel and ac benches at tt through `signoff sim` and
prints their figures. `make seq` runs the seq bench outside signoff, keeps its
logs in build/seq and prints failures, checks, unknown_outputs and
reset_checks. It fails only when a compile or run fails or a count line is
missing or garbled, because the counts themselves are judged by the rows
sequencer_bench and sequencer_reset. `make corners` and `make crossings` run
outside CI and write their documents with the commands that made them. The
corner run took 6.8 hours of CPU time with 40 samples a corner, and its seeds are fixed in the
Makefile.

`make model` runs the model bench at tt through `signoff sim` and prints the
model's figures beside the transistors'. `make model-records` fits the model
that way, then writes gain and phase from 1 Hz to 1 MHz, the 25 kHz phase
from -40 to 85 C (fitted again at each temperature) and wake against the
clock's frequency into build/model and doc/model.md.

`make datasheet` runs tools/datasheet.py, which writes doc/datasheet.md, its
plots in doc/ and the results table of section 4 from runs already made: the
last whole `signoff run` of each configuration (build/signoff/petacap and
build/signoff/core), `make corners` (build/corners) and `make model-records`
(build/model). It runs no simulation, and it stops when a run, file or figure
that it reads is missing. DATASHEET_ARGS can point it at the runs of another
clone, for example `make datasheet DATASHEET_ARGS="--run
../clean/build/signoff/petacap --core ../clean/build/signoff/core"`. The plots
need matplotlib, which the CI does not install because it does not run this
target.

`make flow` runs flow/flow.sh, which takes rtl/seq.sv through the stock
OpenROAD flow for sky130hd with flow/config.mk and flow/seq.sdc, and writes
build/flow only. The flow repairs at the slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C) Liberty corners with a hold margin of 0.1 ns. The script
then times the final database again at each corner in a session of its own,
with the 1 MHz clock, a 5 % derate, en and rst_n arriving from 0 to 500 ns
after the clock edge and the outputs due 200 ns before the next one.
Recovery and removal are timed at every flop. Both corners are timed on the one
parasitic file that the flow extracts, since its sky130hd rules hold a single
RC corner. Lastly tools/seq_cells.py turns the powered netlist into
build/flow/seq_cells.spice for the idle bench. The whole target took 72 s on
two threads. The flow bench reads the worse corner of each check from its
reports, and `signoff sim signoff/petacap.toml flow --corner tt` printed
setup_slack_ns = 497.313 (recovery, slow), hold_slack_ns = 0.107 (hold, fast)
and route_violations = 0. The worst slack of each check in the reports of that
run is given in the following table.

| Check | slow | fast |
|---|---|---|
| setup | 797.0 ns | 798.9 ns |
| recovery | 497.3 ns | 498.9 ns |
| hold | 0.577 ns | 0.107 ns |
| removal | 0.464 ns | 0.166 ns |

## 8. Open items

Every row not met and every part of the specification not built yet is listed
in signoff/pending, which `make test` prints at its end. With every leaf drawn
and each leaf's own row met on the drawn channel, the list is empty, and both
configurations end SIGNOFF PASS.

Some figures are printed and left as they are. The stretch noise row
noise_8k_stretch (35 nV/rtHz) is missed at tt and fast_hot since the noise
bench counts the leakage sources' shot noise; it gates nothing, and the
binding 45 nV/rtHz is met. The gain at fast_hot keeps 0.3 % to its row after
the array's cross coupling (doc/notes/86-summing-node-cross-coupling.md). The
idle bench at slow_cold, which no row binds and which withheld its figure in
the corner run of revision 63bd042, reads 0.039 uA in this revision's corner
run; why it withheld it then was not traced. The channel above the leaves is still hand-written SPICE with estimated wire
loads between the leaves, and the second channel that the specification names as
later work is not built yet. The datasheet is doc/datasheet.md.

Three limits of in_switch are written down and not mended. In OFF the Cin
plates are held at vss, so a source that holds a pin above about 0.5 V in
power-down, as the benches' resistive fixture does, forward-biases each series
NMOS's plate-side diffusion in its isolated p-well on the pin. The simulated
current comes from the source and goes to vss, but the extracted netlists hold
no model of the vertical NPN that this diffusion, the p-well and the deep
n-well form, which would draw from vdd, so the idle bench's power-down current
does not include it. The specification's capacitive sensor sets no DC on the
pins and cannot do this. Second, the release offset with the capacitive sensor
spreads with mismatch, because the pull-up's two outputs carry the pins'
whole common-mode step: seven samples at tt on the schematic of in_switch
read -37 to +45 mV 40 us after release, and each woke in 124 us
(doc/notes/87-release-stores-sensor-signal.md). No row binds the release
offset under mismatch. Third, in RUN the idle followers and pull-up leave
nodes held only by femtoamperes at -40 C, where ngspice's .op from a settle
can fail and land the channel latched; the benches try such a .op once more
(section 6), and the circuit was not changed to tie those nodes
(doc/notes/88-newton-steps-on-every-deck.md).
