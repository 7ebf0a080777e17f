module seq (bias_en,
    bypass,
    clk,
    en,
    precharge,
    ready,
    rst_n,
    VSS,
    VDD);
 output bias_en;
 output bypass;
 input clk;
 input en;
 output precharge;
 output ready;
 input rst_n;
 inout VSS;
 inout VDD;

 wire net;
 wire \state[0] ;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__conb_1 \en_sync[0]$_DFF_PN0__1  (.HI(net),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(net),
    .Q(\state[0] ),
    .RESET_B(rst_n),
    .CLK(clk),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _40_ (.A(\state[0] ),
    .Y(ready),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
