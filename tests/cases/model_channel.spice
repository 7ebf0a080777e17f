* ---------------------------------------------------------------------------
* model_channel.spice A cut-down channel for the model bench's netlist reader
* ---------------------------------------------------------------------------
* Three Cin units on the p side and two on the n side, one of them on a
* continuation line, and a subcircuit before the channel that must be skipped.

.subckt other a b
xc_other a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends other

.subckt channel vdd vss inp inn outp outn bias_en precharge bypass
xcin_p1 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p2 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p3 cinp sump sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n1 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n2 sumn cinn sky130_fd_pr__cap_mim_m3_1
+ w=14 l=14
* a comment line between the arrays
xcf_p sump outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcf_n sumn outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_p1 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n1 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcs_p1 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n1 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cw_sump sump vss 30f
cw_vsp  vsp  vss 40f
cw_vsn  vsn  vss 0.04p
.ends channel
