v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: typed out by cells/mksch.py from ota.cell, edit the table and rerun} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 60 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 100 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vbp}
C {iopin.sym} -200 140 0 0 {name=p8 lab=vbpc}
C {iopin.sym} -200 160 0 0 {name=p9 lab=vbnc}
C {iopin.sym} -200 180 0 0 {name=p10 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vocm}
C {iopin.sym} -200 220 0 0 {name=p12 lab=ibcmfb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 nf=80 mult=1 W=800 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 30 20 10 {lab=tail}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=tail}
N -20 0 -40 0 {lab=vbp}
C {lab_pin.sym} -40 0 0 1 {name=l0_G lab=vbp}
N 20 -30 20 -10 {lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l0_S lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l0_B lab=vdd}
T {280 uA at the top-source density, saturated at 0.2 V of Vsd at slow_cold} -30 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M1 nf=800 mult=1 W=800 L=0.25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 30 280 10 {lab=foldn}
C {lab_pin.sym} 280 10 0 0 {name=l1_D lab=foldn}
N 240 0 220 0 {lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l1_G lab=inp}
N 280 -30 280 -10 {lab=tail}
C {lab_pin.sym} 280 -10 0 0 {name=l1_S lab=tail}
N 280 0 300 0 {lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l1_B lab=tail}
T {1 um fingers and short L lower Vth so the tail keeps its Vsd, area against flicker} 230 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 nf=800 mult=1 W=800 L=0.25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 30 540 10 {lab=foldp}
C {lab_pin.sym} 540 10 0 0 {name=l2_D lab=foldp}
N 500 0 480 0 {lab=inn}
C {lab_pin.sym} 480 0 0 1 {name=l2_G lab=inn}
N 540 -30 540 -10 {lab=tail}
C {lab_pin.sym} 540 -10 0 0 {name=l2_S lab=tail}
N 540 0 560 0 {lab=tail}
C {lab_pin.sym} 560 0 0 0 {name=l2_B lab=tail}
T {matches XM1} 490 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M3 nf=40 mult=1 W=400 L=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 -30 800 -50 {lab=foldn}
C {lab_pin.sym} 800 -50 0 0 {name=l3_D lab=foldn}
N 760 0 740 0 {lab=vbn}
C {lab_pin.sym} 740 0 0 1 {name=l3_G lab=vbn}
N 800 30 800 50 {lab=vss}
C {lab_pin.sym} 800 50 0 0 {name=l3_S lab=vss}
N 800 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l3_B lab=vss}
T {180 uA, long against flicker, wide for a Vdsat near 0.22 V at tt} 750 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M4 nf=40 mult=1 W=400 L=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 -30 1060 -50 {lab=foldp}
C {lab_pin.sym} 1060 -50 0 0 {name=l4_D lab=foldp}
N 1020 0 1000 0 {lab=vbn}
C {lab_pin.sym} 1000 0 0 1 {name=l4_G lab=vbn}
N 1060 30 1060 50 {lab=vss}
C {lab_pin.sym} 1060 50 0 0 {name=l4_S lab=vss}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l4_B lab=vss}
T {matches XM3} 1010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M5 nf=8 mult=1 W=80 L=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -30 1320 -50 {lab=outn}
C {lab_pin.sym} 1320 -50 0 0 {name=l5_D lab=outn}
N 1280 0 1260 0 {lab=vbnc}
C {lab_pin.sym} 1260 0 0 1 {name=l5_G lab=vbnc}
N 1320 30 1320 50 {lab=foldn}
C {lab_pin.sym} 1320 50 0 0 {name=l5_S lab=foldn}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l5_B lab=vss}
T {40 uA, short for swing and a light folding node, long enough for gm ro} 1270 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M6 nf=8 mult=1 W=80 L=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=outp}
C {lab_pin.sym} 20 150 0 0 {name=l6_D lab=outp}
N -20 200 -40 200 {lab=vbnc}
C {lab_pin.sym} -40 200 0 1 {name=l6_G lab=vbnc}
N 20 230 20 250 {lab=foldp}
C {lab_pin.sym} 20 250 0 0 {name=l6_S lab=foldp}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l6_B lab=vss}
T {matches XM5} -30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M7 nf=80 mult=1 W=80 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 230 280 210 {lab=outn}
C {lab_pin.sym} 280 210 0 0 {name=l7_D lab=outn}
N 240 200 220 200 {lab=vbpc}
C {lab_pin.sym} 220 200 0 1 {name=l7_G lab=vbpc}
N 280 170 280 190 {lab=topn}
C {lab_pin.sym} 280 190 0 0 {name=l7_S lab=topn}
N 280 200 300 200 {lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l7_B lab=vdd}
T {40 uA, short narrow fingers keep Vsg low for vbpc at slow_cold} 230 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M8 nf=80 mult=1 W=80 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 230 540 210 {lab=outp}
C {lab_pin.sym} 540 210 0 0 {name=l8_D lab=outp}
N 500 200 480 200 {lab=vbpc}
C {lab_pin.sym} 480 200 0 1 {name=l8_G lab=vbpc}
N 540 170 540 190 {lab=topp}
C {lab_pin.sym} 540 190 0 0 {name=l8_S lab=topp}
N 540 200 560 200 {lab=vdd}
C {lab_pin.sym} 560 200 0 0 {name=l8_B lab=vdd}
T {matches XM7} 490 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M9 nf=6 mult=1 W=60 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 230 800 210 {lab=topn}
C {lab_pin.sym} 800 210 0 0 {name=l9_D lab=topn}
N 760 200 740 200 {lab=vbp}
C {lab_pin.sym} 740 200 0 1 {name=l9_G lab=vbp}
N 800 170 800 190 {lab=vdd}
C {lab_pin.sym} 800 190 0 0 {name=l9_S lab=vdd}
N 800 200 820 200 {lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l9_B lab=vdd}
T {21 uA fixed half of the branch} 750 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M10 nf=6 mult=1 W=60 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 230 1060 210 {lab=topp}
C {lab_pin.sym} 1060 210 0 0 {name=l10_D lab=topp}
N 1020 200 1000 200 {lab=vbp}
C {lab_pin.sym} 1000 200 0 1 {name=l10_G lab=vbp}
N 1060 170 1060 190 {lab=vdd}
C {lab_pin.sym} 1060 190 0 0 {name=l10_S lab=vdd}
N 1060 200 1080 200 {lab=vdd}
C {lab_pin.sym} 1080 200 0 0 {name=l10_B lab=vdd}
T {matches XM9} 1010 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M11 nf=4 mult=1 W=20 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 230 1320 210 {lab=topn}
C {lab_pin.sym} 1320 210 0 0 {name=l11_D lab=topn}
N 1280 200 1260 200 {lab=vcmfb}
C {lab_pin.sym} 1260 200 0 1 {name=l11_G lab=vcmfb}
N 1320 170 1320 190 {lab=vdd}
C {lab_pin.sym} 1320 190 0 0 {name=l11_S lab=vdd}
N 1320 200 1340 200 {lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l11_B lab=vdd}
T {20 uA common-mode half, 0 to 40 uA, L=1 keeps the vcmfb pole high} 1270 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M12 nf=4 mult=1 W=20 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 430 20 410 {lab=topp}
C {lab_pin.sym} 20 410 0 0 {name=l12_D lab=topp}
N -20 400 -40 400 {lab=vcmfb}
C {lab_pin.sym} -40 400 0 1 {name=l12_G lab=vcmfb}
N 20 370 20 390 {lab=vdd}
C {lab_pin.sym} 20 390 0 0 {name=l12_S lab=vdd}
N 20 400 40 400 {lab=vdd}
C {lab_pin.sym} 40 400 0 0 {name=l12_B lab=vdd}
T {matches XM11} -30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 400 0 0 {name=R1 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 260 370 260 350 {lab=outp}
C {lab_pin.sym} 260 350 0 0 {name=l13_P lab=outp}
N 260 430 260 450 {lab=cmp1}
C {lab_pin.sym} 260 450 0 0 {name=l13_M lab=cmp1}
N 240 400 260 400 {lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=l13_B lab=vss}
T {six segments make 1.5 Mohm, gain error near 0.8 %} 230 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=R2 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 520 370 520 350 {lab=cmp1}
C {lab_pin.sym} 520 350 0 0 {name=l14_P lab=cmp1}
N 520 430 520 450 {lab=cmp2}
C {lab_pin.sym} 520 450 0 0 {name=l14_M lab=cmp2}
N 500 400 520 400 {lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l14_B lab=vss}
T {divider segment} 490 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 400 0 0 {name=R3 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 780 370 780 350 {lab=cmp2}
C {lab_pin.sym} 780 350 0 0 {name=l15_P lab=cmp2}
N 780 430 780 450 {lab=cmp3}
C {lab_pin.sym} 780 450 0 0 {name=l15_M lab=cmp3}
N 760 400 780 400 {lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l15_B lab=vss}
T {divider segment} 750 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=R4 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 1040 370 1040 350 {lab=cmp3}
C {lab_pin.sym} 1040 350 0 0 {name=l16_P lab=cmp3}
N 1040 430 1040 450 {lab=cmp4}
C {lab_pin.sym} 1040 450 0 0 {name=l16_M lab=cmp4}
N 1020 400 1040 400 {lab=vss}
C {lab_pin.sym} 1040 400 0 0 {name=l16_B lab=vss}
T {divider segment} 1010 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=R5 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 1300 370 1300 350 {lab=cmp4}
C {lab_pin.sym} 1300 350 0 0 {name=l17_P lab=cmp4}
N 1300 430 1300 450 {lab=cmp5}
C {lab_pin.sym} 1300 450 0 0 {name=l17_M lab=cmp5}
N 1280 400 1300 400 {lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l17_B lab=vss}
T {divider segment} 1270 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R6 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 0 570 0 550 {lab=cmp5}
C {lab_pin.sym} 0 550 0 0 {name=l18_P lab=cmp5}
N 0 630 0 650 {lab=cms}
C {lab_pin.sym} 0 650 0 0 {name=l18_M lab=cms}
N -20 600 0 600 {lab=vss}
C {lab_pin.sym} 0 600 0 0 {name=l18_B lab=vss}
T {divider segment} -30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 600 0 0 {name=R7 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 260 570 260 550 {lab=outn}
C {lab_pin.sym} 260 550 0 0 {name=l19_P lab=outn}
N 260 630 260 650 {lab=cmn1}
C {lab_pin.sym} 260 650 0 0 {name=l19_M lab=cmn1}
N 240 600 260 600 {lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=l19_B lab=vss}
T {six segments make 1.5 Mohm, gain error near 0.8 %} 230 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=R8 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 520 570 520 550 {lab=cmn1}
C {lab_pin.sym} 520 550 0 0 {name=l20_P lab=cmn1}
N 520 630 520 650 {lab=cmn2}
C {lab_pin.sym} 520 650 0 0 {name=l20_M lab=cmn2}
N 500 600 520 600 {lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l20_B lab=vss}
T {divider segment} 490 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 600 0 0 {name=R9 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 780 570 780 550 {lab=cmn2}
C {lab_pin.sym} 780 550 0 0 {name=l21_P lab=cmn2}
N 780 630 780 650 {lab=cmn3}
C {lab_pin.sym} 780 650 0 0 {name=l21_M lab=cmn3}
N 760 600 780 600 {lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l21_B lab=vss}
T {divider segment} 750 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 600 0 0 {name=R10 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 1040 570 1040 550 {lab=cmn3}
C {lab_pin.sym} 1040 550 0 0 {name=l22_P lab=cmn3}
N 1040 630 1040 650 {lab=cmn4}
C {lab_pin.sym} 1040 650 0 0 {name=l22_M lab=cmn4}
N 1020 600 1040 600 {lab=vss}
C {lab_pin.sym} 1040 600 0 0 {name=l22_B lab=vss}
T {divider segment} 1010 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 600 0 0 {name=R11 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 1300 570 1300 550 {lab=cmn4}
C {lab_pin.sym} 1300 550 0 0 {name=l23_P lab=cmn4}
N 1300 630 1300 650 {lab=cmn5}
C {lab_pin.sym} 1300 650 0 0 {name=l23_M lab=cmn5}
N 1280 600 1300 600 {lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l23_B lab=vss}
T {divider segment} 1270 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R12 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 0 770 0 750 {lab=cmn5}
C {lab_pin.sym} 0 750 0 0 {name=l24_P lab=cmn5}
N 0 830 0 850 {lab=cms}
C {lab_pin.sym} 0 850 0 0 {name=l24_M lab=cms}
N -20 800 0 800 {lab=vss}
C {lab_pin.sym} 0 800 0 0 {name=l24_B lab=vss}
T {divider segment} -30 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 800 0 0 {name=C1 MF=1 W=8 L=8 model=cap_mim_m3_1 spiceprefix=X}
N 260 770 260 750 {lab=outp}
C {lab_pin.sym} 260 750 0 0 {name=l25_c0 lab=outp}
N 260 830 260 850 {lab=cms}
C {lab_pin.sym} 260 850 0 0 {name=l25_c1 lab=cms}
T {133 fF keeps the divider pole out of the CMFB loop, and R C near 0.2 us bounds the tail after a sampler kick} 230 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=C2 MF=1 W=8 L=8 model=cap_mim_m3_1 spiceprefix=X}
N 520 770 520 750 {lab=outn}
C {lab_pin.sym} 520 750 0 0 {name=l26_c0 lab=outn}
N 520 830 520 850 {lab=cms}
C {lab_pin.sym} 520 850 0 0 {name=l26_c1 lab=cms}
T {matches XC1} 490 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=M13 nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 830 800 810 {lab=ibcmfb}
C {lab_pin.sym} 800 810 0 0 {name=l27_D lab=ibcmfb}
N 760 800 740 800 {lab=ibcmfb}
C {lab_pin.sym} 740 800 0 1 {name=l27_G lab=ibcmfb}
N 800 770 800 790 {lab=vdd}
C {lab_pin.sym} 800 790 0 0 {name=l27_S lab=vdd}
N 800 800 820 800 {lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l27_B lab=vdd}
T {5 uA reference diode} 750 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M14 nf=16 mult=1 W=112 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 830 1060 810 {lab=cmbias}
C {lab_pin.sym} 1060 810 0 0 {name=l28_D lab=cmbias}
N 1020 800 1000 800 {lab=ibcmfb}
C {lab_pin.sym} 1000 800 0 1 {name=l28_G lab=ibcmfb}
N 1060 770 1060 790 {lab=vdd}
C {lab_pin.sym} 1060 790 0 0 {name=l28_S lab=vdd}
N 1060 800 1080 800 {lab=vdd}
C {lab_pin.sym} 1080 800 0 0 {name=l28_B lab=vdd}
T {40 uA into the tail diode} 1010 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M15 nf=32 mult=1 W=160 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 770 1320 750 {lab=cmbias}
C {lab_pin.sym} 1320 750 0 0 {name=l29_D lab=cmbias}
N 1280 800 1260 800 {lab=cmbias}
C {lab_pin.sym} 1260 800 0 1 {name=l29_G lab=cmbias}
N 1320 830 1320 850 {lab=vss}
C {lab_pin.sym} 1320 850 0 0 {name=l29_S lab=vss}
N 1320 800 1340 800 {lab=vss}
C {lab_pin.sym} 1340 800 0 0 {name=l29_B lab=vss}
T {tail reference diode} 1270 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M16 nf=32 mult=1 W=160 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 970 20 950 {lab=cmtail}
C {lab_pin.sym} 20 950 0 0 {name=l30_D lab=cmtail}
N -20 1000 -40 1000 {lab=cmbias}
C {lab_pin.sym} -40 1000 0 1 {name=l30_G lab=cmbias}
N 20 1030 20 1050 {lab=vss}
C {lab_pin.sym} 20 1050 0 0 {name=l30_S lab=vss}
N 20 1000 40 1000 {lab=vss}
C {lab_pin.sym} 40 1000 0 0 {name=l30_B lab=vss}
T {40 uA CMFB tail, low Vdsat for the cold pair} -30 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M17 nf=16 mult=1 W=80 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 970 280 950 {lab=cmd}
C {lab_pin.sym} 280 950 0 0 {name=l31_D lab=cmd}
N 240 1000 220 1000 {lab=cms}
C {lab_pin.sym} 220 1000 0 1 {name=l31_G lab=cms}
N 280 1030 280 1050 {lab=cmtail}
C {lab_pin.sym} 280 1050 0 0 {name=l31_S lab=cmtail}
N 280 1000 300 1000 {lab=vss}
C {lab_pin.sym} 300 1000 0 0 {name=l31_B lab=vss}
T {wide for a low Vgs when cold} 230 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=M18 nf=16 mult=1 W=80 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 970 540 950 {lab=vcmfb}
C {lab_pin.sym} 540 950 0 0 {name=l32_D lab=vcmfb}
N 500 1000 480 1000 {lab=vocm}
C {lab_pin.sym} 480 1000 0 1 {name=l32_G lab=vocm}
N 540 1030 540 1050 {lab=cmtail}
C {lab_pin.sym} 540 1050 0 0 {name=l32_S lab=cmtail}
N 540 1000 560 1000 {lab=vss}
C {lab_pin.sym} 560 1000 0 0 {name=l32_B lab=vss}
T {reference side, matches XM17} 490 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=M19 nf=4 mult=1 W=20 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 1030 800 1010 {lab=cmd}
C {lab_pin.sym} 800 1010 0 0 {name=l33_D lab=cmd}
N 760 1000 740 1000 {lab=cmd}
C {lab_pin.sym} 740 1000 0 1 {name=l33_G lab=cmd}
N 800 970 800 990 {lab=vdd}
C {lab_pin.sym} 800 990 0 0 {name=l33_S lab=vdd}
N 800 1000 820 1000 {lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l33_B lab=vdd}
T {balance load} 750 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=M20 nf=4 mult=1 W=20 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1030 1060 1010 {lab=vcmfb}
C {lab_pin.sym} 1060 1010 0 0 {name=l34_D lab=vcmfb}
N 1020 1000 1000 1000 {lab=vcmfb}
C {lab_pin.sym} 1000 1000 0 1 {name=l34_G lab=vcmfb}
N 1060 970 1060 990 {lab=vdd}
C {lab_pin.sym} 1060 990 0 0 {name=l34_S lab=vdd}
N 1060 1000 1080 1000 {lab=vdd}
C {lab_pin.sym} 1080 1000 0 0 {name=l34_B lab=vdd}
T {20 uA diode mirrored once into XM11 and XM12} 1010 1045 0 0 0.15 0.15 {}
