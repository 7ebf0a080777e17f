v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in_switch: typed out by cells/mksch.py from in_switch.cell, edit the table and rerun} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 60 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=cinp}
C {iopin.sym} -200 100 0 0 {name=p6 lab=cinn}
C {iopin.sym} -200 120 0 0 {name=p7 lab=bypass}
C {iopin.sym} -200 140 0 0 {name=p8 lab=vsum_ref}
C {iopin.sym} -200 160 0 0 {name=p9 lab=precharge}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 nf=16 mult=1 W=80 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=cinp}
C {lab_pin.sym} 20 -50 0 0 {name=l0_D lab=cinp}
N -20 0 -40 0 {lab=son}
C {lab_pin.sym} -40 0 0 1 {name=l0_G lab=son}
N 20 30 20 50 {lab=inp}
C {lab_pin.sym} 20 50 0 0 {name=l0_S lab=inp}
N 20 0 40 0 {lab=inp}
C {lab_pin.sym} 40 0 0 0 {name=l0_B lab=inp}
T {series, under 1 kohm from 0.4 V to vdd - 0.4 V at slow_cold} -30 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 nf=16 mult=1 W=80 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 30 280 10 {lab=cinp}
C {lab_pin.sym} 280 10 0 0 {name=l1_D lab=cinp}
N 240 0 220 0 {lab=sonb}
C {lab_pin.sym} 220 0 0 1 {name=l1_G lab=sonb}
N 280 -30 280 -10 {lab=inp}
C {lab_pin.sym} 280 -10 0 0 {name=l1_S lab=inp}
N 280 0 300 0 {lab=inp}
C {lab_pin.sym} 300 0 0 0 {name=l1_B lab=inp}
T {series, carries the upper half of the range} 230 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 nf=16 mult=1 W=80 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 -30 540 -50 {lab=cinn}
C {lab_pin.sym} 540 -50 0 0 {name=l2_D lab=cinn}
N 500 0 480 0 {lab=son}
C {lab_pin.sym} 480 0 0 1 {name=l2_G lab=son}
N 540 30 540 50 {lab=inn}
C {lab_pin.sym} 540 50 0 0 {name=l2_S lab=inn}
N 540 0 560 0 {lab=inn}
C {lab_pin.sym} 560 0 0 0 {name=l2_B lab=inn}
T {series, matched to XM1} 490 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4 nf=16 mult=1 W=80 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 30 800 10 {lab=cinn}
C {lab_pin.sym} 800 10 0 0 {name=l3_D lab=cinn}
N 760 0 740 0 {lab=sonb}
C {lab_pin.sym} 740 0 0 1 {name=l3_G lab=sonb}
N 800 -30 800 -10 {lab=inn}
C {lab_pin.sym} 800 -10 0 0 {name=l3_S lab=inn}
N 800 0 820 0 {lab=inn}
C {lab_pin.sym} 820 0 0 0 {name=l3_B lab=inn}
T {series, matched to XM2} 750 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 nf=1 mult=1 W=2 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 -30 1060 -50 {lab=inp}
C {lab_pin.sym} 1060 -50 0 0 {name=l4_D lab=inp}
N 1020 0 1000 0 {lab=byp}
C {lab_pin.sym} 1000 0 0 1 {name=l4_G lab=byp}
N 1060 30 1060 50 {lab=rp}
C {lab_pin.sym} 1060 50 0 0 {name=l4_S lab=rp}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l4_B lab=vss}
T {divider switch, small beside the resistor} 1010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 nf=1 mult=1 W=4 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 30 1320 10 {lab=inp}
C {lab_pin.sym} 1320 10 0 0 {name=l5_D lab=inp}
N 1280 0 1260 0 {lab=bypb}
C {lab_pin.sym} 1260 0 0 1 {name=l5_G lab=bypb}
N 1320 -30 1320 -10 {lab=rp}
C {lab_pin.sym} 1320 -10 0 0 {name=l5_S lab=rp}
N 1320 0 1340 0 {lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l5_B lab=vdd}
T {divider switch} 1270 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 nf=1 mult=1 W=2 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=inn}
C {lab_pin.sym} 20 150 0 0 {name=l6_D lab=inn}
N -20 200 -40 200 {lab=byp}
C {lab_pin.sym} -40 200 0 1 {name=l6_G lab=byp}
N 20 230 20 250 {lab=rn}
C {lab_pin.sym} 20 250 0 0 {name=l6_S lab=rn}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l6_B lab=vss}
T {divider switch, matched to XM5} -30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M8 nf=1 mult=1 W=4 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 230 280 210 {lab=inn}
C {lab_pin.sym} 280 210 0 0 {name=l7_D lab=inn}
N 240 200 220 200 {lab=bypb}
C {lab_pin.sym} 220 200 0 1 {name=l7_G lab=bypb}
N 280 170 280 190 {lab=rn}
C {lab_pin.sym} 280 190 0 0 {name=l7_S lab=rn}
N 280 200 300 200 {lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l7_B lab=vdd}
T {divider switch, matched to XM6} 230 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=R1 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 520 170 520 150 {lab=rp}
C {lab_pin.sym} 520 150 0 0 {name=l8_P lab=rp}
N 520 230 520 250 {lab=mid}
C {lab_pin.sym} 520 250 0 0 {name=l8_M lab=mid}
N 500 200 520 200 {lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l8_B lab=vss}
T {divider, 250 kohm loads the sensor only in bypass} 490 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 200 0 0 {name=R2 mult=1 W=0.35 L=250 model=res_high_po spiceprefix=X}
N 780 170 780 150 {lab=rn}
C {lab_pin.sym} 780 150 0 0 {name=l9_P lab=rn}
N 780 230 780 250 {lab=mid}
C {lab_pin.sym} 780 250 0 0 {name=l9_M lab=mid}
N 760 200 780 200 {lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l9_B lab=vss}
T {divider, matched to XR1} 750 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M9 nf=1 mult=1 W=2 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 170 1060 150 {lab=cinp}
C {lab_pin.sym} 1060 150 0 0 {name=l10_D lab=cinp}
N 1020 200 1000 200 {lab=byp}
C {lab_pin.sym} 1000 200 0 1 {name=l10_G lab=byp}
N 1060 230 1060 250 {lab=mid}
C {lab_pin.sym} 1060 250 0 0 {name=l10_S lab=mid}
N 1060 200 1080 200 {lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l10_B lab=vss}
T {short, holds the plate against the open switch} 1010 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M10 nf=1 mult=1 W=4 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 230 1320 210 {lab=cinp}
C {lab_pin.sym} 1320 210 0 0 {name=l11_D lab=cinp}
N 1280 200 1260 200 {lab=bypb}
C {lab_pin.sym} 1260 200 0 1 {name=l11_G lab=bypb}
N 1320 170 1320 190 {lab=mid}
C {lab_pin.sym} 1320 190 0 0 {name=l11_S lab=mid}
N 1320 200 1340 200 {lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l11_B lab=vdd}
T {short} 1270 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11 nf=1 mult=1 W=2 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 370 20 350 {lab=cinn}
C {lab_pin.sym} 20 350 0 0 {name=l12_D lab=cinn}
N -20 400 -40 400 {lab=byp}
C {lab_pin.sym} -40 400 0 1 {name=l12_G lab=byp}
N 20 430 20 450 {lab=mid}
C {lab_pin.sym} 20 450 0 0 {name=l12_S lab=mid}
N 20 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 0 0 {name=l12_B lab=vss}
T {short, matched to XM9} -30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M12 nf=1 mult=1 W=4 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 430 280 410 {lab=cinn}
C {lab_pin.sym} 280 410 0 0 {name=l13_D lab=cinn}
N 240 400 220 400 {lab=bypb}
C {lab_pin.sym} 220 400 0 1 {name=l13_G lab=bypb}
N 280 370 280 390 {lab=mid}
C {lab_pin.sym} 280 390 0 0 {name=l13_S lab=mid}
N 280 400 300 400 {lab=vdd}
C {lab_pin.sym} 300 400 0 0 {name=l13_B lab=vdd}
T {short, matched to XM10} 230 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M23 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 370 540 350 {lab=cinp}
C {lab_pin.sym} 540 350 0 0 {name=l14_D lab=cinp}
N 500 400 480 400 {lab=cinp}
C {lab_pin.sym} 480 400 0 1 {name=l14_G lab=cinp}
N 540 430 540 450 {lab=vsum_ref}
C {lab_pin.sym} 540 450 0 0 {name=l14_S lab=vsum_ref}
N 540 400 560 400 {lab=vss}
C {lab_pin.sym} 560 400 0 0 {name=l14_B lab=vss}
T {pin bias diode, narrow and long, under 1 nA from a 0.9 V source at fast_hot} 490 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M24 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 370 800 350 {lab=vsum_ref}
C {lab_pin.sym} 800 350 0 0 {name=l15_D lab=vsum_ref}
N 760 400 740 400 {lab=vsum_ref}
C {lab_pin.sym} 740 400 0 1 {name=l15_G lab=vsum_ref}
N 800 430 800 450 {lab=cinp}
C {lab_pin.sym} 800 450 0 0 {name=l15_S lab=cinp}
N 800 400 820 400 {lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l15_B lab=vss}
T {pin bias diode, reverse of XM23, pin band edge 0.13 Hz at fast_hot} 750 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M25 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 370 1060 350 {lab=cinn}
C {lab_pin.sym} 1060 350 0 0 {name=l16_D lab=cinn}
N 1020 400 1000 400 {lab=cinn}
C {lab_pin.sym} 1000 400 0 1 {name=l16_G lab=cinn}
N 1060 430 1060 450 {lab=vsum_ref}
C {lab_pin.sym} 1060 450 0 0 {name=l16_S lab=vsum_ref}
N 1060 400 1080 400 {lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l16_B lab=vss}
T {pin bias diode, matched to XM23} 1010 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M26 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 370 1320 350 {lab=vsum_ref}
C {lab_pin.sym} 1320 350 0 0 {name=l17_D lab=vsum_ref}
N 1280 400 1260 400 {lab=vsum_ref}
C {lab_pin.sym} 1260 400 0 1 {name=l17_G lab=vsum_ref}
N 1320 430 1320 450 {lab=cinn}
C {lab_pin.sym} 1320 450 0 0 {name=l17_S lab=cinn}
N 1320 400 1340 400 {lab=vss}
C {lab_pin.sym} 1340 400 0 0 {name=l17_B lab=vss}
T {pin bias diode, matched to XM24} 1270 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M27 nf=1 mult=1 W=0.42 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 570 20 550 {lab=inp}
C {lab_pin.sym} 20 550 0 0 {name=l18_D lab=inp}
N -20 600 -40 600 {lab=precharge}
C {lab_pin.sym} -40 600 0 1 {name=l18_G lab=precharge}
N 20 630 20 650 {lab=prep}
C {lab_pin.sym} 20 650 0 0 {name=l18_S lab=prep}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 0 0 {name=l18_B lab=vss}
T {pin precharge, 0.37 Mohm in two at slow_cold, 3 us with 8 pF} -30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M28 nf=1 mult=1 W=0.42 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 570 280 550 {lab=prep}
C {lab_pin.sym} 280 550 0 0 {name=l19_D lab=prep}
N 240 600 220 600 {lab=precharge}
C {lab_pin.sym} 220 600 0 1 {name=l19_G lab=precharge}
N 280 630 280 650 {lab=vsum_ref}
C {lab_pin.sym} 280 650 0 0 {name=l19_S lab=vsum_ref}
N 280 600 300 600 {lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l19_B lab=vss}
T {pin precharge, long so a 10 kohm source moves about 10 mV} 230 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M29 nf=1 mult=1 W=0.42 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 570 540 550 {lab=inn}
C {lab_pin.sym} 540 550 0 0 {name=l20_D lab=inn}
N 500 600 480 600 {lab=precharge}
C {lab_pin.sym} 480 600 0 1 {name=l20_G lab=precharge}
N 540 630 540 650 {lab=pren}
C {lab_pin.sym} 540 650 0 0 {name=l20_S lab=pren}
N 540 600 560 600 {lab=vss}
C {lab_pin.sym} 560 600 0 0 {name=l20_B lab=vss}
T {pin precharge, matched to XM27} 490 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M30 nf=1 mult=1 W=0.42 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 570 800 550 {lab=pren}
C {lab_pin.sym} 800 550 0 0 {name=l21_D lab=pren}
N 760 600 740 600 {lab=precharge}
C {lab_pin.sym} 740 600 0 1 {name=l21_G lab=precharge}
N 800 630 800 650 {lab=vsum_ref}
C {lab_pin.sym} 800 650 0 0 {name=l21_S lab=vsum_ref}
N 800 600 820 600 {lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l21_B lab=vss}
T {pin precharge, matched to XM28} 750 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M13 nf=1 mult=1 W=0.42 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 570 1060 550 {lab=bypb}
C {lab_pin.sym} 1060 550 0 0 {name=l22_D lab=bypb}
N 1020 600 1000 600 {lab=bypass}
C {lab_pin.sym} 1000 600 0 1 {name=l22_G lab=bypass}
N 1060 630 1060 650 {lab=vss}
C {lab_pin.sym} 1060 650 0 0 {name=l22_S lab=vss}
N 1060 600 1080 600 {lab=vss}
C {lab_pin.sym} 1080 600 0 0 {name=l22_B lab=vss}
T {bypass buffer, long against leakage at fast_hot} 1010 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M14 nf=1 mult=1 W=0.84 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 630 1320 610 {lab=bypb}
C {lab_pin.sym} 1320 610 0 0 {name=l23_D lab=bypb}
N 1280 600 1260 600 {lab=bypass}
C {lab_pin.sym} 1260 600 0 1 {name=l23_G lab=bypass}
N 1320 570 1320 590 {lab=vdd}
C {lab_pin.sym} 1320 590 0 0 {name=l23_S lab=vdd}
N 1320 600 1340 600 {lab=vdd}
C {lab_pin.sym} 1340 600 0 0 {name=l23_B lab=vdd}
T {bypass buffer, off in power-down} 1270 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M15 nf=1 mult=1 W=1 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 770 20 750 {lab=byp}
C {lab_pin.sym} 20 750 0 0 {name=l24_D lab=byp}
N -20 800 -40 800 {lab=bypb}
C {lab_pin.sym} -40 800 0 1 {name=l24_G lab=bypb}
N 20 830 20 850 {lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l24_S lab=vss}
N 20 800 40 800 {lab=vss}
C {lab_pin.sym} 40 800 0 0 {name=l24_B lab=vss}
T {bypass buffer, off in power-down} -30 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=M16 nf=1 mult=1 W=2 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 830 280 810 {lab=byp}
C {lab_pin.sym} 280 810 0 0 {name=l25_D lab=byp}
N 240 800 220 800 {lab=bypb}
C {lab_pin.sym} 220 800 0 1 {name=l25_G lab=bypb}
N 280 770 280 790 {lab=vdd}
C {lab_pin.sym} 280 790 0 0 {name=l25_S lab=vdd}
N 280 800 300 800 {lab=vdd}
C {lab_pin.sym} 300 800 0 0 {name=l25_B lab=vdd}
T {bypass buffer, drives the shorts} 230 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M17 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 770 540 750 {lab=late}
C {lab_pin.sym} 540 750 0 0 {name=l26_D lab=late}
N 500 800 480 800 {lab=byp}
C {lab_pin.sym} 480 800 0 1 {name=l26_G lab=byp}
N 540 830 540 850 {lab=vss}
C {lab_pin.sym} 540 850 0 0 {name=l26_S lab=vss}
N 540 800 560 800 {lab=vss}
C {lab_pin.sym} 560 800 0 0 {name=l26_B lab=vss}
T {opens the series switches at once} 490 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=M18 nf=1 mult=1 W=0.42 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 830 800 810 {lab=late}
C {lab_pin.sym} 800 810 0 0 {name=l27_D lab=late}
N 760 800 740 800 {lab=byp}
C {lab_pin.sym} 740 800 0 1 {name=l27_G lab=byp}
N 800 770 800 790 {lab=vdd}
C {lab_pin.sym} 800 790 0 0 {name=l27_S lab=vdd}
N 800 800 820 800 {lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l27_B lab=vdd}
T {slow rise delays the closing} 750 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M19 nf=1 mult=1 W=1 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 770 1060 750 {lab=sonb}
C {lab_pin.sym} 1060 750 0 0 {name=l28_D lab=sonb}
N 1020 800 1000 800 {lab=late}
C {lab_pin.sym} 1000 800 0 1 {name=l28_G lab=late}
N 1060 830 1060 850 {lab=vss}
C {lab_pin.sym} 1060 850 0 0 {name=l28_S lab=vss}
N 1060 800 1080 800 {lab=vss}
C {lab_pin.sym} 1080 800 0 0 {name=l28_B lab=vss}
T {closes the series PMOS, off in power-down} 1010 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=M20 nf=1 mult=1 W=4 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 830 1320 810 {lab=sonb}
C {lab_pin.sym} 1320 810 0 0 {name=l29_D lab=sonb}
N 1280 800 1260 800 {lab=late}
C {lab_pin.sym} 1260 800 0 1 {name=l29_G lab=late}
N 1320 770 1320 790 {lab=vdd}
C {lab_pin.sym} 1320 790 0 0 {name=l29_S lab=vdd}
N 1320 800 1340 800 {lab=vdd}
C {lab_pin.sym} 1340 800 0 0 {name=l29_B lab=vdd}
T {opens the series PMOS} 1270 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 nf=1 mult=1 W=2 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 970 20 950 {lab=son}
C {lab_pin.sym} 20 950 0 0 {name=l30_D lab=son}
N -20 1000 -40 1000 {lab=sonb}
C {lab_pin.sym} -40 1000 0 1 {name=l30_G lab=sonb}
N 20 1030 20 1050 {lab=vss}
C {lab_pin.sym} 20 1050 0 0 {name=l30_S lab=vss}
N 20 1000 40 1000 {lab=vss}
C {lab_pin.sym} 40 1000 0 0 {name=l30_B lab=vss}
T {opens the series NMOS} -30 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=M22 nf=1 mult=1 W=2 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1030 280 1010 {lab=son}
C {lab_pin.sym} 280 1010 0 0 {name=l31_D lab=son}
N 240 1000 220 1000 {lab=sonb}
C {lab_pin.sym} 220 1000 0 1 {name=l31_G lab=sonb}
N 280 970 280 990 {lab=vdd}
C {lab_pin.sym} 280 990 0 0 {name=l31_S lab=vdd}
N 280 1000 300 1000 {lab=vdd}
C {lab_pin.sym} 300 1000 0 0 {name=l31_B lab=vdd}
T {closes the series NMOS, off in power-down} 230 1045 0 0 0.15 0.15 {}
