* ---------------------------------------------------------------------------
* model_channel.spice A cut-down channel for the model bench's netlist reader
* ---------------------------------------------------------------------------
* Two loads on sump, one on a continuation line, and a subcircuit with a MIM
* unit before the channel that must be skipped.

.subckt other a b
xc_other a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends other

.subckt channel vdd vss inp inn outp outn bias_en precharge bypass
xcaps sump sumn cinp cinn outp outn vsp vsn vss cap_array
cw_sump sump vss 30f
cw_sump2 vss sump
+ 5f
* a comment line between the loads
cw_outn outn vss 60f
cw_vsp  vsp  vss 40f
cw_vsn  vsn  vss 0.04p
.ends channel
