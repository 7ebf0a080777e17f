* ---------------------------------------------------------------------------
* channel.spice       Petacap channel above the leaf cells
* ---------------------------------------------------------------------------
* Capacitor top plates (c0) face the summing and shunt nodes, bottom plates
* the input switches, outputs and vss, so their substrate load lands on
* driven nets.

.subckt channel vdd vss inp inn outp outn bias_en precharge bypass

* ---------------------------------------------------------------------------
* Bias and amplifier
* ---------------------------------------------------------------------------
xbias vdd vss bias_en vbp vbpc vbnc vbn vocm vsum_ref ibstab_p ibstab_n ibcm ibcmfb precharge bias_gen
* sump sums inp and outp, so it is the inverting input for outp
xota  vdd vss sumn sump outp outn vbp vbpc vbnc vbn vocm ibcmfb ota

* ---------------------------------------------------------------------------
* DC stabilizer
* ---------------------------------------------------------------------------
xres_p  sump vsp vsum_ref bypass precharge vdd vss pseudo_res
xres_n  sumn vsn vsum_ref bypass precharge vdd vss pseudo_res
xstab_p vdd vss outp outn vsp cmc ibstab_p bypass stab_ota
xstab_n vdd vss outn outp vsn cmc ibstab_n bypass stab_ota
xcm     vdd vss sump sumn vsum_ref cmc ibcm stab_cm

* ---------------------------------------------------------------------------
* Input switches and capacitors, 10 units of 400 fF per side
* ---------------------------------------------------------------------------
* The bottom plates leave the pins and sit shorted at the pins' common mode
* while bypass is high, so release stores no sample of the signal.
xin     vdd vss inp inn cinp cinn bypass vsum_ref precharge in_switch
xcin_p1 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p2 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p3 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p4 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p5 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p6 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p7 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p8 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p9 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_p10 sump cinp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n1 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n2 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n3 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n4 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n5 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n6 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n7 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n8 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n9 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin_n10 sumn cinn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---------------------------------------------------------------------------
* Feedback capacitors, one unit per side
* ---------------------------------------------------------------------------
xcf_p sump outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcf_n sumn outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---------------------------------------------------------------------------
* Damping capacitors across the pseudo-resistors, 7 units (2.8 pF) per side
* ---------------------------------------------------------------------------
xcd_p1 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_p2 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_p3 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_p4 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_p5 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_p6 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_p7 sump vsp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n1 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n2 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n3 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n4 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n5 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n6 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcd_n7 sumn vsn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---------------------------------------------------------------------------
* Shunt capacitors, 10 units of 5 pF per side
* ---------------------------------------------------------------------------
xcs_p1 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p2 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p3 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p4 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p5 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p6 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p7 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p8 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p9 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_p10 vsp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n1 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n2 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n3 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n4 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n5 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n6 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n7 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n8 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n9 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs_n10 vsn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ---------------------------------------------------------------------------
* Estimated wire and bottom-plate loads
* ---------------------------------------------------------------------------
cw_sump  sump vss 30f
cw_sumn  sumn vss 30f
cw_outp  outp vss 60f
cw_outn  outn vss 60f
cw_vsp   vsp  vss 40f
cw_vsn   vsn  vss 40f
cw_inp   inp  vss 80f
cw_inn   inn  vss 80f
cw_cinp  cinp vss 80f
cw_cinn  cinn vss 80f
cw_cmc   cmc  vss 20f
cw_vsref vsum_ref vss 50f

.ends channel
