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
C {iopin.sym} -200 180 0 0 {name=p10 lab=bias_en}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vbp}
C {iopin.sym} -200 220 0 0 {name=p12 lab=vbn}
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
N 1060 -30 1060 -50 {lab=cinp}
C {lab_pin.sym} 1060 -50 0 0 {name=l4_D lab=cinp}
N 1020 0 1000 0 {lab=byp}
C {lab_pin.sym} 1000 0 0 1 {name=l4_G lab=byp}
N 1060 30 1060 50 {lab=mid}
C {lab_pin.sym} 1060 50 0 0 {name=l4_S lab=mid}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l4_B lab=vss}
T {short, holds the plate against the open switch} 1010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 nf=1 mult=1 W=4 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 30 1320 10 {lab=cinp}
C {lab_pin.sym} 1320 10 0 0 {name=l5_D lab=cinp}
N 1280 0 1260 0 {lab=bypb}
C {lab_pin.sym} 1260 0 0 1 {name=l5_G lab=bypb}
N 1320 -30 1320 -10 {lab=mid}
C {lab_pin.sym} 1320 -10 0 0 {name=l5_S lab=mid}
N 1320 0 1340 0 {lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l5_B lab=vdd}
T {short} 1270 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 nf=1 mult=1 W=2 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=cinn}
C {lab_pin.sym} 20 150 0 0 {name=l6_D lab=cinn}
N -20 200 -40 200 {lab=byp}
C {lab_pin.sym} -40 200 0 1 {name=l6_G lab=byp}
N 20 230 20 250 {lab=mid}
C {lab_pin.sym} 20 250 0 0 {name=l6_S lab=mid}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l6_B lab=vss}
T {short, matched to XM5} -30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M8 nf=1 mult=1 W=4 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 230 280 210 {lab=cinn}
C {lab_pin.sym} 280 210 0 0 {name=l7_D lab=cinn}
N 240 200 220 200 {lab=bypb}
C {lab_pin.sym} 220 200 0 1 {name=l7_G lab=bypb}
N 280 170 280 190 {lab=mid}
C {lab_pin.sym} 280 190 0 0 {name=l7_S lab=mid}
N 280 200 300 200 {lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l7_B lab=vdd}
T {short, matched to XM6} 230 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M9 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 170 540 150 {lab=inp}
C {lab_pin.sym} 540 150 0 0 {name=l8_D lab=inp}
N 500 200 480 200 {lab=inp}
C {lab_pin.sym} 480 200 0 1 {name=l8_G lab=inp}
N 540 230 540 250 {lab=mid}
C {lab_pin.sym} 540 250 0 0 {name=l8_S lab=mid}
N 540 200 560 200 {lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l8_B lab=vss}
T {pin bias diode, narrow and long, under 1 nA from a 0.9 V source at fast_hot} 490 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M10 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 170 800 150 {lab=mid}
C {lab_pin.sym} 800 150 0 0 {name=l9_D lab=mid}
N 760 200 740 200 {lab=mid}
C {lab_pin.sym} 740 200 0 1 {name=l9_G lab=mid}
N 800 230 800 250 {lab=inp}
C {lab_pin.sym} 800 250 0 0 {name=l9_S lab=inp}
N 800 200 820 200 {lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l9_B lab=vss}
T {pin bias diode, reverse of XM9, pin band edge 0.19 Hz at fast_hot} 750 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M11 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 170 1060 150 {lab=inn}
C {lab_pin.sym} 1060 150 0 0 {name=l10_D lab=inn}
N 1020 200 1000 200 {lab=inn}
C {lab_pin.sym} 1000 200 0 1 {name=l10_G lab=inn}
N 1060 230 1060 250 {lab=mid}
C {lab_pin.sym} 1060 250 0 0 {name=l10_S lab=mid}
N 1060 200 1080 200 {lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l10_B lab=vss}
T {pin bias diode, matched to XM9} 1010 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M12 nf=1 mult=1 W=0.42 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 170 1320 150 {lab=mid}
C {lab_pin.sym} 1320 150 0 0 {name=l11_D lab=mid}
N 1280 200 1260 200 {lab=mid}
C {lab_pin.sym} 1260 200 0 1 {name=l11_G lab=mid}
N 1320 230 1320 250 {lab=inn}
C {lab_pin.sym} 1320 250 0 0 {name=l11_S lab=inn}
N 1320 200 1340 200 {lab=vss}
C {lab_pin.sym} 1340 200 0 0 {name=l11_B lab=vss}
T {pin bias diode, matched to XM10} 1270 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 nf=1 mult=1 W=0.42 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 370 20 350 {lab=mid}
C {lab_pin.sym} 20 350 0 0 {name=l12_D lab=mid}
N -20 400 -40 400 {lab=hold}
C {lab_pin.sym} -40 400 0 1 {name=l12_G lab=hold}
N 20 430 20 450 {lab=vsum_ref}
C {lab_pin.sym} 20 450 0 0 {name=l12_S lab=vsum_ref}
N 20 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 0 0 {name=l12_B lab=vss}
T {slow, so the plate shorts open first at release} -30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M14 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 370 280 350 {lab=hold}
C {lab_pin.sym} 280 350 0 0 {name=l13_D lab=hold}
N 240 400 220 400 {lab=bias_en}
C {lab_pin.sym} 220 400 0 1 {name=l13_G lab=bias_en}
N 280 430 280 450 {lab=hn}
C {lab_pin.sym} 280 450 0 0 {name=l13_S lab=hn}
N 280 400 300 400 {lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l13_B lab=vss}
T {NAND of bias_en and byp} 230 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M15 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 370 540 350 {lab=hn}
C {lab_pin.sym} 540 350 0 0 {name=l14_D lab=hn}
N 500 400 480 400 {lab=byp}
C {lab_pin.sym} 480 400 0 1 {name=l14_G lab=byp}
N 540 430 540 450 {lab=vss}
C {lab_pin.sym} 540 450 0 0 {name=l14_S lab=vss}
N 540 400 560 400 {lab=vss}
C {lab_pin.sym} 560 400 0 0 {name=l14_B lab=vss}
T {NAND} 490 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M16 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 430 800 410 {lab=hold}
C {lab_pin.sym} 800 410 0 0 {name=l15_D lab=hold}
N 760 400 740 400 {lab=bias_en}
C {lab_pin.sym} 740 400 0 1 {name=l15_G lab=bias_en}
N 800 370 800 390 {lab=vdd}
C {lab_pin.sym} 800 390 0 0 {name=l15_S lab=vdd}
N 800 400 820 400 {lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l15_B lab=vdd}
T {NAND} 750 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M17 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 430 1060 410 {lab=hold}
C {lab_pin.sym} 1060 410 0 0 {name=l16_D lab=hold}
N 1020 400 1000 400 {lab=byp}
C {lab_pin.sym} 1000 400 0 1 {name=l16_G lab=byp}
N 1060 370 1060 390 {lab=vdd}
C {lab_pin.sym} 1060 390 0 0 {name=l16_S lab=vdd}
N 1060 400 1080 400 {lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l16_B lab=vdd}
T {NAND} 1010 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M18 nf=1 mult=1 W=0.42 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 370 1320 350 {lab=bypb}
C {lab_pin.sym} 1320 350 0 0 {name=l17_D lab=bypb}
N 1280 400 1260 400 {lab=bypass}
C {lab_pin.sym} 1260 400 0 1 {name=l17_G lab=bypass}
N 1320 430 1320 450 {lab=vss}
C {lab_pin.sym} 1320 450 0 0 {name=l17_S lab=vss}
N 1320 400 1340 400 {lab=vss}
C {lab_pin.sym} 1340 400 0 0 {name=l17_B lab=vss}
T {bypass buffer, long against leakage at fast_hot} 1270 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19 nf=1 mult=1 W=0.84 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 630 20 610 {lab=bypb}
C {lab_pin.sym} 20 610 0 0 {name=l18_D lab=bypb}
N -20 600 -40 600 {lab=bypass}
C {lab_pin.sym} -40 600 0 1 {name=l18_G lab=bypass}
N 20 570 20 590 {lab=vdd}
C {lab_pin.sym} 20 590 0 0 {name=l18_S lab=vdd}
N 20 600 40 600 {lab=vdd}
C {lab_pin.sym} 40 600 0 0 {name=l18_B lab=vdd}
T {bypass buffer, off in power-down} -30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M20 nf=1 mult=1 W=1 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 570 280 550 {lab=byp}
C {lab_pin.sym} 280 550 0 0 {name=l19_D lab=byp}
N 240 600 220 600 {lab=bypb}
C {lab_pin.sym} 220 600 0 1 {name=l19_G lab=bypb}
N 280 630 280 650 {lab=vss}
C {lab_pin.sym} 280 650 0 0 {name=l19_S lab=vss}
N 280 600 300 600 {lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l19_B lab=vss}
T {bypass buffer, off in power-down} 230 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M21 nf=1 mult=1 W=2 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 630 540 610 {lab=byp}
C {lab_pin.sym} 540 610 0 0 {name=l20_D lab=byp}
N 500 600 480 600 {lab=bypb}
C {lab_pin.sym} 480 600 0 1 {name=l20_G lab=bypb}
N 540 570 540 590 {lab=vdd}
C {lab_pin.sym} 540 590 0 0 {name=l20_S lab=vdd}
N 540 600 560 600 {lab=vdd}
C {lab_pin.sym} 560 600 0 0 {name=l20_B lab=vdd}
T {bypass buffer, drives the shorts} 490 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M22 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 570 800 550 {lab=late}
C {lab_pin.sym} 800 550 0 0 {name=l21_D lab=late}
N 760 600 740 600 {lab=byp}
C {lab_pin.sym} 740 600 0 1 {name=l21_G lab=byp}
N 800 630 800 650 {lab=vss}
C {lab_pin.sym} 800 650 0 0 {name=l21_S lab=vss}
N 800 600 820 600 {lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l21_B lab=vss}
T {opens the series switches at once} 750 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M23 nf=1 mult=1 W=0.42 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 630 1060 610 {lab=late}
C {lab_pin.sym} 1060 610 0 0 {name=l22_D lab=late}
N 1020 600 1000 600 {lab=byp}
C {lab_pin.sym} 1000 600 0 1 {name=l22_G lab=byp}
N 1060 570 1060 590 {lab=vdd}
C {lab_pin.sym} 1060 590 0 0 {name=l22_S lab=vdd}
N 1060 600 1080 600 {lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l22_B lab=vdd}
T {slow rise delays the closing} 1010 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M24 nf=1 mult=1 W=1 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 570 1320 550 {lab=sonb}
C {lab_pin.sym} 1320 550 0 0 {name=l23_D lab=sonb}
N 1280 600 1260 600 {lab=late}
C {lab_pin.sym} 1260 600 0 1 {name=l23_G lab=late}
N 1320 630 1320 650 {lab=vss}
C {lab_pin.sym} 1320 650 0 0 {name=l23_S lab=vss}
N 1320 600 1340 600 {lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l23_B lab=vss}
T {closes the series PMOS, off in power-down} 1270 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25 nf=1 mult=1 W=4 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 830 20 810 {lab=sonb}
C {lab_pin.sym} 20 810 0 0 {name=l24_D lab=sonb}
N -20 800 -40 800 {lab=late}
C {lab_pin.sym} -40 800 0 1 {name=l24_G lab=late}
N 20 770 20 790 {lab=vdd}
C {lab_pin.sym} 20 790 0 0 {name=l24_S lab=vdd}
N 20 800 40 800 {lab=vdd}
C {lab_pin.sym} 40 800 0 0 {name=l24_B lab=vdd}
T {opens the series PMOS} -30 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M26 nf=1 mult=1 W=2 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 770 280 750 {lab=son}
C {lab_pin.sym} 280 750 0 0 {name=l25_D lab=son}
N 240 800 220 800 {lab=sonb}
C {lab_pin.sym} 220 800 0 1 {name=l25_G lab=sonb}
N 280 830 280 850 {lab=vss}
C {lab_pin.sym} 280 850 0 0 {name=l25_S lab=vss}
N 280 800 300 800 {lab=vss}
C {lab_pin.sym} 300 800 0 0 {name=l25_B lab=vss}
T {opens the series NMOS} 230 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=M27 nf=1 mult=1 W=2 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 830 540 810 {lab=son}
C {lab_pin.sym} 540 810 0 0 {name=l26_D lab=son}
N 500 800 480 800 {lab=sonb}
C {lab_pin.sym} 480 800 0 1 {name=l26_G lab=sonb}
N 540 770 540 790 {lab=vdd}
C {lab_pin.sym} 540 790 0 0 {name=l26_S lab=vdd}
N 540 800 560 800 {lab=vdd}
C {lab_pin.sym} 560 800 0 0 {name=l26_B lab=vdd}
T {closes the series NMOS, off in power-down} 490 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M28 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 770 800 750 {lab=preb}
C {lab_pin.sym} 800 750 0 0 {name=l27_D lab=preb}
N 760 800 740 800 {lab=precharge}
C {lab_pin.sym} 740 800 0 1 {name=l27_G lab=precharge}
N 800 830 800 850 {lab=vss}
C {lab_pin.sym} 800 850 0 0 {name=l27_S lab=vss}
N 800 800 820 800 {lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l27_B lab=vss}
T {logic inverter} 750 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=M29 nf=1 mult=1 W=0.84 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 830 1060 810 {lab=preb}
C {lab_pin.sym} 1060 810 0 0 {name=l28_D lab=preb}
N 1020 800 1000 800 {lab=precharge}
C {lab_pin.sym} 1000 800 0 1 {name=l28_G lab=precharge}
N 1060 770 1060 790 {lab=vdd}
C {lab_pin.sym} 1060 790 0 0 {name=l28_S lab=vdd}
N 1060 800 1080 800 {lab=vdd}
C {lab_pin.sym} 1080 800 0 0 {name=l28_B lab=vdd}
T {logic inverter} 1010 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=M30 nf=1 mult=1 W=2 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 830 1320 810 {lab=vpu}
C {lab_pin.sym} 1320 810 0 0 {name=l29_D lab=vpu}
N 1280 800 1260 800 {lab=preb}
C {lab_pin.sym} 1260 800 0 1 {name=l29_G lab=preb}
N 1320 770 1320 790 {lab=vdd}
C {lab_pin.sym} 1320 790 0 0 {name=l29_S lab=vdd}
N 1320 800 1340 800 {lab=vdd}
C {lab_pin.sym} 1340 800 0 0 {name=l29_B lab=vdd}
T {on in OFF and BIAS, vbp holds it off in OFF} 1270 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M31 nf=1 mult=1 W=2 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1030 20 1010 {lab=ptail}
C {lab_pin.sym} 20 1010 0 0 {name=l30_D lab=ptail}
N -20 1000 -40 1000 {lab=vbp}
C {lab_pin.sym} -40 1000 0 1 {name=l30_G lab=vbp}
N 20 970 20 990 {lab=vpu}
C {lab_pin.sym} 20 990 0 0 {name=l30_S lab=vpu}
N 20 1000 40 1000 {lab=vdd}
C {lab_pin.sym} 40 1000 0 0 {name=l30_B lab=vdd}
T {tail, 0.7 uA at tt} -30 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=M32 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1030 280 1010 {lab=pa}
C {lab_pin.sym} 280 1010 0 0 {name=l31_D lab=pa}
N 240 1000 220 1000 {lab=inp}
C {lab_pin.sym} 220 1000 0 1 {name=l31_G lab=inp}
N 280 970 280 990 {lab=ptail}
C {lab_pin.sym} 280 990 0 0 {name=l31_S lab=ptail}
N 280 1000 300 1000 {lab=ptail}
C {lab_pin.sym} 300 1000 0 0 {name=l31_B lab=ptail}
T {pin sense, gate only on the pin} 230 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M33 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 1030 540 1010 {lab=pa}
C {lab_pin.sym} 540 1010 0 0 {name=l32_D lab=pa}
N 500 1000 480 1000 {lab=inn}
C {lab_pin.sym} 480 1000 0 1 {name=l32_G lab=inn}
N 540 970 540 990 {lab=ptail}
C {lab_pin.sym} 540 990 0 0 {name=l32_S lab=ptail}
N 540 1000 560 1000 {lab=ptail}
C {lab_pin.sym} 560 1000 0 0 {name=l32_B lab=ptail}
T {pin sense, matched to XM32} 490 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1000 0 0 {name=M34 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 1030 800 1010 {lab=vss}
C {lab_pin.sym} 800 1010 0 0 {name=l33_D lab=vss}
N 760 1000 740 1000 {lab=vsum_ref}
C {lab_pin.sym} 740 1000 0 1 {name=l33_G lab=vsum_ref}
N 800 970 800 990 {lab=ptail}
C {lab_pin.sym} 800 990 0 0 {name=l33_S lab=ptail}
N 800 1000 820 1000 {lab=ptail}
C {lab_pin.sym} 820 1000 0 0 {name=l33_B lab=ptail}
T {reference half} 750 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=M35 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1030 1060 1010 {lab=vss}
C {lab_pin.sym} 1060 1010 0 0 {name=l34_D lab=vss}
N 1020 1000 1000 1000 {lab=vsum_ref}
C {lab_pin.sym} 1000 1000 0 1 {name=l34_G lab=vsum_ref}
N 1060 970 1060 990 {lab=ptail}
C {lab_pin.sym} 1060 990 0 0 {name=l34_S lab=ptail}
N 1060 1000 1080 1000 {lab=ptail}
C {lab_pin.sym} 1080 1000 0 0 {name=l34_B lab=ptail}
T {reference half} 1010 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M36 nf=1 mult=1 W=1 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 970 1320 950 {lab=pa}
C {lab_pin.sym} 1320 950 0 0 {name=l35_D lab=pa}
N 1280 1000 1260 1000 {lab=pa}
C {lab_pin.sym} 1260 1000 0 1 {name=l35_G lab=pa}
N 1320 1030 1320 1050 {lab=vss}
C {lab_pin.sym} 1320 1050 0 0 {name=l35_S lab=vss}
N 1320 1000 1340 1000 {lab=vss}
C {lab_pin.sym} 1340 1000 0 0 {name=l35_B lab=vss}
T {sense mirror diode} 1270 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M37 nf=1 mult=1 W=1 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1170 20 1150 {lab=up}
C {lab_pin.sym} 20 1150 0 0 {name=l36_D lab=up}
N -20 1200 -40 1200 {lab=pa}
C {lab_pin.sym} -40 1200 0 1 {name=l36_G lab=pa}
N 20 1230 20 1250 {lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l36_S lab=vss}
N 20 1200 40 1200 {lab=vss}
C {lab_pin.sym} 40 1200 0 0 {name=l36_B lab=vss}
T {sense copy} -30 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=M38 nf=1 mult=1 W=1.2 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1230 280 1210 {lab=up}
C {lab_pin.sym} 280 1210 0 0 {name=l37_D lab=up}
N 240 1200 220 1200 {lab=vbp}
C {lab_pin.sym} 220 1200 0 1 {name=l37_G lab=vbp}
N 280 1170 280 1190 {lab=vpu}
C {lab_pin.sym} 280 1190 0 0 {name=l37_S lab=vpu}
N 280 1200 300 1200 {lab=vdd}
C {lab_pin.sym} 300 1200 0 0 {name=l37_B lab=vdd}
T {0.6 of the tail, subtracted from the copy} 230 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M39 nf=1 mult=1 W=2 L=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 1230 540 1210 {lab=up}
C {lab_pin.sym} 540 1210 0 0 {name=l38_D lab=up}
N 500 1200 480 1200 {lab=up}
C {lab_pin.sym} 480 1200 0 1 {name=l38_G lab=up}
N 540 1170 540 1190 {lab=vdd}
C {lab_pin.sym} 540 1190 0 0 {name=l38_S lab=vdd}
N 540 1200 560 1200 {lab=vdd}
C {lab_pin.sym} 560 1200 0 0 {name=l38_B lab=vdd}
T {output mirror diode} 490 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=M40 nf=1 mult=1 W=2 L=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 1230 800 1210 {lab=inp}
C {lab_pin.sym} 800 1210 0 0 {name=l39_D lab=inp}
N 760 1200 740 1200 {lab=up}
C {lab_pin.sym} 740 1200 0 1 {name=l39_G lab=up}
N 800 1170 800 1190 {lab=vdd}
C {lab_pin.sym} 800 1190 0 0 {name=l39_S lab=vdd}
N 800 1200 820 1200 {lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l39_B lab=vdd}
T {output, 40 um2 against mismatch of the two pins' charge} 750 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M41 nf=1 mult=1 W=2 L=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1230 1060 1210 {lab=inn}
C {lab_pin.sym} 1060 1210 0 0 {name=l40_D lab=inn}
N 1020 1200 1000 1200 {lab=up}
C {lab_pin.sym} 1000 1200 0 1 {name=l40_G lab=up}
N 1060 1170 1060 1190 {lab=vdd}
C {lab_pin.sym} 1060 1190 0 0 {name=l40_S lab=vdd}
N 1060 1200 1080 1200 {lab=vdd}
C {lab_pin.sym} 1080 1200 0 0 {name=l40_B lab=vdd}
T {output, matched to XM40} 1010 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M42 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 1230 1320 1210 {lab=up}
C {lab_pin.sym} 1320 1210 0 0 {name=l41_D lab=up}
N 1280 1200 1260 1200 {lab=precharge}
C {lab_pin.sym} 1260 1200 0 1 {name=l41_G lab=precharge}
N 1320 1170 1320 1190 {lab=vdd}
C {lab_pin.sym} 1320 1190 0 0 {name=l41_S lab=vdd}
N 1320 1200 1340 1200 {lab=vdd}
C {lab_pin.sym} 1340 1200 0 0 {name=l41_B lab=vdd}
T {outputs off outside OFF and BIAS} 1270 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M43 nf=1 mult=1 W=1 L=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1370 20 1350 {lab=ntail}
C {lab_pin.sym} 20 1350 0 0 {name=l42_D lab=ntail}
N -20 1400 -40 1400 {lab=vbn}
C {lab_pin.sym} -40 1400 0 1 {name=l42_G lab=vbn}
N 20 1430 20 1450 {lab=nen}
C {lab_pin.sym} 20 1450 0 0 {name=l42_S lab=nen}
N 20 1400 40 1400 {lab=vss}
C {lab_pin.sym} 40 1400 0 0 {name=l42_B lab=vss}
T {tail, about 0.5 uA at tt, vbn at vss in OFF} -30 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=M44 nf=1 mult=1 W=1 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 1370 280 1350 {lab=nen}
C {lab_pin.sym} 280 1350 0 0 {name=l43_D lab=nen}
N 240 1400 220 1400 {lab=byp}
C {lab_pin.sym} 220 1400 0 1 {name=l43_G lab=byp}
N 280 1430 280 1450 {lab=vss}
C {lab_pin.sym} 280 1450 0 0 {name=l43_S lab=vss}
N 280 1400 300 1400 {lab=vss}
C {lab_pin.sym} 300 1400 0 0 {name=l43_B lab=vss}
T {off in RUN} 230 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M45 nf=1 mult=1 W=10 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 1370 540 1350 {lab=fn}
C {lab_pin.sym} 540 1350 0 0 {name=l44_D lab=fn}
N 500 1400 480 1400 {lab=inp}
C {lab_pin.sym} 480 1400 0 1 {name=l44_G lab=inp}
N 540 1430 540 1450 {lab=ntail}
C {lab_pin.sym} 540 1450 0 0 {name=l44_S lab=ntail}
N 540 1400 560 1400 {lab=vss}
C {lab_pin.sym} 560 1400 0 0 {name=l44_B lab=vss}
T {pin sense} 490 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=M46 nf=1 mult=1 W=10 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 1370 800 1350 {lab=fn}
C {lab_pin.sym} 800 1350 0 0 {name=l45_D lab=fn}
N 760 1400 740 1400 {lab=inn}
C {lab_pin.sym} 740 1400 0 1 {name=l45_G lab=inn}
N 800 1430 800 1450 {lab=ntail}
C {lab_pin.sym} 800 1450 0 0 {name=l45_S lab=ntail}
N 800 1400 820 1400 {lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l45_B lab=vss}
T {pin sense, matched to XM45} 750 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M47 nf=1 mult=1 W=10 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 1370 1060 1350 {lab=mid}
C {lab_pin.sym} 1060 1350 0 0 {name=l46_D lab=mid}
N 1020 1400 1000 1400 {lab=mid}
C {lab_pin.sym} 1000 1400 0 1 {name=l46_G lab=mid}
N 1060 1430 1060 1450 {lab=ntail}
C {lab_pin.sym} 1060 1450 0 0 {name=l46_S lab=ntail}
N 1060 1400 1080 1400 {lab=vss}
C {lab_pin.sym} 1080 1400 0 0 {name=l46_B lab=vss}
T {follower half} 1010 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=M48 nf=1 mult=1 W=10 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 1370 1320 1350 {lab=mid}
C {lab_pin.sym} 1320 1350 0 0 {name=l47_D lab=mid}
N 1280 1400 1260 1400 {lab=mid}
C {lab_pin.sym} 1260 1400 0 1 {name=l47_G lab=mid}
N 1320 1430 1320 1450 {lab=ntail}
C {lab_pin.sym} 1320 1450 0 0 {name=l47_S lab=ntail}
N 1320 1400 1340 1400 {lab=vss}
C {lab_pin.sym} 1340 1400 0 0 {name=l47_B lab=vss}
T {follower half} 1270 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M49 nf=1 mult=1 W=2 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1630 20 1610 {lab=fn}
C {lab_pin.sym} 20 1610 0 0 {name=l48_D lab=fn}
N -20 1600 -40 1600 {lab=fn}
C {lab_pin.sym} -40 1600 0 1 {name=l48_G lab=fn}
N 20 1570 20 1590 {lab=vdd}
C {lab_pin.sym} 20 1590 0 0 {name=l48_S lab=vdd}
N 20 1600 40 1600 {lab=vdd}
C {lab_pin.sym} 40 1600 0 0 {name=l48_B lab=vdd}
T {mirror diode} -30 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=M50 nf=1 mult=1 W=2 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1630 280 1610 {lab=mid}
C {lab_pin.sym} 280 1610 0 0 {name=l49_D lab=mid}
N 240 1600 220 1600 {lab=fn}
C {lab_pin.sym} 220 1600 0 1 {name=l49_G lab=fn}
N 280 1570 280 1590 {lab=vdd}
C {lab_pin.sym} 280 1590 0 0 {name=l49_S lab=vdd}
N 280 1600 300 1600 {lab=vdd}
C {lab_pin.sym} 300 1600 0 0 {name=l49_B lab=vdd}
T {mirror copy, drives mid} 230 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=M51 nf=1 mult=1 W=2 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 1630 540 1610 {lab=qen}
C {lab_pin.sym} 540 1610 0 0 {name=l50_D lab=qen}
N 500 1600 480 1600 {lab=bypb}
C {lab_pin.sym} 480 1600 0 1 {name=l50_G lab=bypb}
N 540 1570 540 1590 {lab=vdd}
C {lab_pin.sym} 540 1590 0 0 {name=l50_S lab=vdd}
N 540 1600 560 1600 {lab=vdd}
C {lab_pin.sym} 560 1600 0 0 {name=l50_B lab=vdd}
T {off in RUN} 490 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=M52 nf=1 mult=1 W=2 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 1630 800 1610 {lab=qtail}
C {lab_pin.sym} 800 1610 0 0 {name=l51_D lab=qtail}
N 760 1600 740 1600 {lab=vbp}
C {lab_pin.sym} 740 1600 0 1 {name=l51_G lab=vbp}
N 800 1570 800 1590 {lab=qen}
C {lab_pin.sym} 800 1590 0 0 {name=l51_S lab=qen}
N 800 1600 820 1600 {lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l51_B lab=vdd}
T {tail, 0.7 uA at tt, vbp at vdd in OFF} 750 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1600 0 0 {name=M53 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1630 1060 1610 {lab=fp}
C {lab_pin.sym} 1060 1610 0 0 {name=l52_D lab=fp}
N 1020 1600 1000 1600 {lab=inp}
C {lab_pin.sym} 1000 1600 0 1 {name=l52_G lab=inp}
N 1060 1570 1060 1590 {lab=qtail}
C {lab_pin.sym} 1060 1590 0 0 {name=l52_S lab=qtail}
N 1060 1600 1080 1600 {lab=qtail}
C {lab_pin.sym} 1080 1600 0 0 {name=l52_B lab=qtail}
T {pin sense} 1010 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=M54 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 1630 1320 1610 {lab=fp}
C {lab_pin.sym} 1320 1610 0 0 {name=l53_D lab=fp}
N 1280 1600 1260 1600 {lab=inn}
C {lab_pin.sym} 1260 1600 0 1 {name=l53_G lab=inn}
N 1320 1570 1320 1590 {lab=qtail}
C {lab_pin.sym} 1320 1590 0 0 {name=l53_S lab=qtail}
N 1320 1600 1340 1600 {lab=qtail}
C {lab_pin.sym} 1340 1600 0 0 {name=l53_B lab=qtail}
T {pin sense, matched to XM53} 1270 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M55 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1830 20 1810 {lab=mid}
C {lab_pin.sym} 20 1810 0 0 {name=l54_D lab=mid}
N -20 1800 -40 1800 {lab=mid}
C {lab_pin.sym} -40 1800 0 1 {name=l54_G lab=mid}
N 20 1770 20 1790 {lab=qtail}
C {lab_pin.sym} 20 1790 0 0 {name=l54_S lab=qtail}
N 20 1800 40 1800 {lab=qtail}
C {lab_pin.sym} 40 1800 0 0 {name=l54_B lab=qtail}
T {follower half} -30 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=M56 nf=1 mult=1 W=4 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1830 280 1810 {lab=mid}
C {lab_pin.sym} 280 1810 0 0 {name=l55_D lab=mid}
N 240 1800 220 1800 {lab=mid}
C {lab_pin.sym} 220 1800 0 1 {name=l55_G lab=mid}
N 280 1770 280 1790 {lab=qtail}
C {lab_pin.sym} 280 1790 0 0 {name=l55_S lab=qtail}
N 280 1800 300 1800 {lab=qtail}
C {lab_pin.sym} 300 1800 0 0 {name=l55_B lab=qtail}
T {follower half} 230 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M57 nf=1 mult=1 W=1 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 1770 540 1750 {lab=fp}
C {lab_pin.sym} 540 1750 0 0 {name=l56_D lab=fp}
N 500 1800 480 1800 {lab=fp}
C {lab_pin.sym} 480 1800 0 1 {name=l56_G lab=fp}
N 540 1830 540 1850 {lab=vss}
C {lab_pin.sym} 540 1850 0 0 {name=l56_S lab=vss}
N 540 1800 560 1800 {lab=vss}
C {lab_pin.sym} 560 1800 0 0 {name=l56_B lab=vss}
T {mirror diode} 490 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1800 0 0 {name=M58 nf=1 mult=1 W=1 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 1770 800 1750 {lab=mid}
C {lab_pin.sym} 800 1750 0 0 {name=l57_D lab=mid}
N 760 1800 740 1800 {lab=fp}
C {lab_pin.sym} 740 1800 0 1 {name=l57_G lab=fp}
N 800 1830 800 1850 {lab=vss}
C {lab_pin.sym} 800 1850 0 0 {name=l57_S lab=vss}
N 800 1800 820 1800 {lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l57_B lab=vss}
T {mirror copy, drives mid} 750 1845 0 0 0.15 0.15 {}
