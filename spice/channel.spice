* ---------------------------------------------------------------------------
* channel.spice       Petacap channel above the leaf cells
* ---------------------------------------------------------------------------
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
* Input switches and capacitor arrays
* ---------------------------------------------------------------------------
* The bottom plates leave the pins and sit shorted at the pins' common mode
* while bypass is high. Nothing holds the pins' difference, so a capacitive
* sensor keeps no sample of its signal there at release.
xin   vdd vss inp inn cinp cinn bypass vsum_ref precharge bias_en vbp vbn in_switch
xcaps sump sumn cinp cinn outp outn vsp vsn vss cap_array

* ---------------------------------------------------------------------------
* Estimated wire loads between the leaves
* ---------------------------------------------------------------------------
* The capacitors' bottom plates and the wiring among Cin, Cf, Cd and Cs are
* inside cap_array. What is left runs from the array to the OTA, pseudo_res,
* stab_cm, stab_ota and in_switch.
cw_sump  sump vss 10f
cw_sumn  sumn vss 10f
cw_outp  outp vss 60f
cw_outn  outn vss 60f
cw_vsp   vsp  vss 10f
cw_vsn   vsn  vss 10f
cw_inp   inp  vss 80f
cw_inn   inn  vss 80f
cw_cinp  cinp vss 20f
cw_cinn  cinn vss 20f
cw_cmc   cmc  vss 20f
cw_vsref vsum_ref vss 50f

.ends channel
