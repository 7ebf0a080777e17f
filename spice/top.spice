* ---------------------------------------------------------------------------
* top.spice           Petacap channel with its wake sequencer
* ---------------------------------------------------------------------------
* The sequencer runs in Icarus through d_cosim. Its bridges stand for the
* logic's own pins; every control net then drives transistor gates inside the
* analog cells only.

.subckt petacap vdd vss inp inn outp outn en clk rst_n ready

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* One threshold at mid-supply: a band between in_low and in_high passes X,
* and Verilog takes 0 to X and X to 1 as two rising clock edges.
aseq_in  [clk rst_n en] [clk_d rst_n_d en_d] seq_in
aseq     [clk_d rst_n_d en_d] [bias_en_d precharge_d bypass_d ready_d] seq_logic
aseq_out [bias_en_d precharge_d bypass_d ready_d] [bias_en precharge bypass ready] seq_out

.model seq_in    adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model seq_logic d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"])
.model seq_out   dac_bridge (out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------
xchan vdd vss inp inn outp outn bias_en precharge bypass channel

.ends petacap
