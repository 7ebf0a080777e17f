* ---------------------------------------------------------------------------
* top_cells.spice     Petacap channel with its sequencer as kit cells
* ---------------------------------------------------------------------------
* The sequencer is the routed netlist of the flow in the kit's cell
* transistors (make flow), so its leakage is counted. The host drives
* its input cells and its output cells drive the channel's control nets.

.include $ROOT/build/flow/seq_cells.spice

.subckt petacap vdd vss inp inn outp outn en clk rst_n ready

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
xseq vdd vss clk rst_n en bias_en precharge bypass ready seq

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------
xchan vdd vss inp inn outp outn bias_en precharge bypass channel

.ends petacap
