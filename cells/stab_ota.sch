v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stab_ota: typed out by cells/mksch.py from stab_ota.cell, edit the table and rerun} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 60 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=out}
C {iopin.sym} -200 100 0 0 {name=p6 lab=cmc}
C {iopin.sym} -200 120 0 0 {name=p7 lab=ib}
C {iopin.sym} -200 140 0 0 {name=p8 lab=boost}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 nf=20 mult=1 W=140 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 30 20 10 {lab=ib}
C {lab_pin.sym} 20 10 0 0 {name=l0_D lab=ib}
N -20 0 -40 0 {lab=ib}
C {lab_pin.sym} -40 0 0 1 {name=l0_G lab=ib}
N 20 -30 20 -10 {lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l0_S lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l0_B lab=vdd}
T {ib diode, 1 nA per finger} -30 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 nf=20 mult=1 W=140 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 30 280 10 {lab=tref}
C {lab_pin.sym} 280 10 0 0 {name=l1_D lab=tref}
N 240 0 220 0 {lab=ib}
C {lab_pin.sym} 220 0 0 1 {name=l1_G lab=ib}
N 280 -30 280 -10 {lab=vdd}
C {lab_pin.sym} 280 -10 0 0 {name=l1_S lab=vdd}
N 280 0 300 0 {lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l1_B lab=vdd}
T {20 nA copy for the tail mirror} 230 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 nf=2 mult=1 W=14 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 -30 540 -50 {lab=tref}
C {lab_pin.sym} 540 -50 0 0 {name=l2_D lab=tref}
N 500 0 480 0 {lab=tref}
C {lab_pin.sym} 480 0 0 1 {name=l2_G lab=tref}
N 540 30 540 50 {lab=vss}
C {lab_pin.sym} 540 50 0 0 {name=l2_S lab=vss}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l2_B lab=vss}
T {tail mirror diode, 10 nA per finger} 490 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 nf=16 mult=1 W=112 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 -30 800 -50 {lab=s1}
C {lab_pin.sym} 800 -50 0 0 {name=l3_D lab=s1}
N 760 0 740 0 {lab=tref}
C {lab_pin.sym} 740 0 0 1 {name=l3_G lab=tref}
N 800 30 800 50 {lab=vss}
C {lab_pin.sym} 800 50 0 0 {name=l3_S lab=vss}
N 800 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l3_B lab=vss}
T {tail, 160 nA sets Is R near 0.32 V} 750 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 nf=16 mult=1 W=112 L=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 -30 1060 -50 {lab=s2}
C {lab_pin.sym} 1060 -50 0 0 {name=l4_D lab=s2}
N 1020 0 1000 0 {lab=tref}
C {lab_pin.sym} 1000 0 0 1 {name=l4_G lab=tref}
N 1060 30 1060 50 {lab=vss}
C {lab_pin.sym} 1060 50 0 0 {name=l4_S lab=vss}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l4_B lab=vss}
T {tail, matched to XM4} 1010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 nf=4 mult=1 W=16 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 -30 1320 -50 {lab=d1}
C {lab_pin.sym} 1320 -50 0 0 {name=l5_D lab=d1}
N 1280 0 1260 0 {lab=inp}
C {lab_pin.sym} 1260 0 0 1 {name=l5_G lab=inp}
N 1320 30 1320 50 {lab=s1}
C {lab_pin.sym} 1320 50 0 0 {name=l5_S lab=s1}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=l5_B lab=vss}
T {input, weak inversion keeps Vgs low at 1.62 V} 1270 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 nf=4 mult=1 W=16 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=d2}
C {lab_pin.sym} 20 150 0 0 {name=l6_D lab=d2}
N -20 200 -40 200 {lab=inn}
C {lab_pin.sym} -40 200 0 1 {name=l6_G lab=inn}
N 20 230 20 250 {lab=s2}
C {lab_pin.sym} 20 250 0 0 {name=l6_S lab=s2}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l6_B lab=vss}
T {input, matched to XM6} -30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 200 0 0 {name=R1 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 260 170 260 150 {lab=s1}
C {lab_pin.sym} 260 150 0 0 {name=l7_P lab=s1}
N 260 230 260 250 {lab=r1}
C {lab_pin.sym} 260 250 0 0 {name=l7_M lab=r1}
N 240 200 260 200 {lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=l7_B lab=vss}
T {degeneration, 8 x 250 kohm sets Gm against ib spread} 230 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=R2 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 520 170 520 150 {lab=r1}
C {lab_pin.sym} 520 150 0 0 {name=l8_P lab=r1}
N 520 230 520 250 {lab=r2}
C {lab_pin.sym} 520 250 0 0 {name=l8_M lab=r2}
N 500 200 520 200 {lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l8_B lab=vss}
T {degeneration} 490 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 780 200 0 0 {name=R3 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 780 170 780 150 {lab=r2}
C {lab_pin.sym} 780 150 0 0 {name=l9_P lab=r2}
N 780 230 780 250 {lab=r3}
C {lab_pin.sym} 780 250 0 0 {name=l9_M lab=r3}
N 760 200 780 200 {lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l9_B lab=vss}
T {degeneration} 750 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=R4 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 1040 170 1040 150 {lab=r3}
C {lab_pin.sym} 1040 150 0 0 {name=l10_P lab=r3}
N 1040 230 1040 250 {lab=rmid}
C {lab_pin.sym} 1040 250 0 0 {name=l10_M lab=rmid}
N 1020 200 1040 200 {lab=vss}
C {lab_pin.sym} 1040 200 0 0 {name=l10_B lab=vss}
T {degeneration} 1010 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=R5 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 1300 170 1300 150 {lab=rmid}
C {lab_pin.sym} 1300 150 0 0 {name=l11_P lab=rmid}
N 1300 230 1300 250 {lab=r5}
C {lab_pin.sym} 1300 250 0 0 {name=l11_M lab=r5}
N 1280 200 1300 200 {lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l11_B lab=vss}
T {degeneration} 1270 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R6 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 0 370 0 350 {lab=r5}
C {lab_pin.sym} 0 350 0 0 {name=l12_P lab=r5}
N 0 430 0 450 {lab=r6}
C {lab_pin.sym} 0 450 0 0 {name=l12_M lab=r6}
N -20 400 0 400 {lab=vss}
C {lab_pin.sym} 0 400 0 0 {name=l12_B lab=vss}
T {degeneration} -30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 400 0 0 {name=R7 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 260 370 260 350 {lab=r6}
C {lab_pin.sym} 260 350 0 0 {name=l13_P lab=r6}
N 260 430 260 450 {lab=r7}
C {lab_pin.sym} 260 450 0 0 {name=l13_M lab=r7}
N 240 400 260 400 {lab=vss}
C {lab_pin.sym} 260 400 0 0 {name=l13_B lab=vss}
T {degeneration} 230 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=R8 mult=1 W=0.35 L=251 model=res_high_po spiceprefix=X}
N 520 370 520 350 {lab=r7}
C {lab_pin.sym} 520 350 0 0 {name=l14_P lab=r7}
N 520 430 520 450 {lab=s2}
C {lab_pin.sym} 520 450 0 0 {name=l14_M lab=s2}
N 500 400 520 400 {lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l14_B lab=vss}
T {degeneration} 490 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M8 nf=50 mult=1 W=350 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 430 800 410 {lab=d1}
C {lab_pin.sym} 800 410 0 0 {name=l15_D lab=d1}
N 760 400 740 400 {lab=d1}
C {lab_pin.sym} 740 400 0 1 {name=l15_G lab=d1}
N 800 370 800 390 {lab=vdd}
C {lab_pin.sym} 800 390 0 0 {name=l15_S lab=vdd}
N 800 400 820 400 {lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l15_B lab=vdd}
T {divider diode, 3.2 nA per finger} 750 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M9 nf=50 mult=1 W=350 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 430 1060 410 {lab=d2}
C {lab_pin.sym} 1060 410 0 0 {name=l16_D lab=d2}
N 1020 400 1000 400 {lab=d2}
C {lab_pin.sym} 1000 400 0 1 {name=l16_G lab=d2}
N 1060 370 1060 390 {lab=vdd}
C {lab_pin.sym} 1060 390 0 0 {name=l16_S lab=vdd}
N 1060 400 1080 400 {lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l16_B lab=vdd}
T {divider diode} 1010 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M10 nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 430 1320 410 {lab=e1}
C {lab_pin.sym} 1320 410 0 0 {name=l17_D lab=e1}
N 1280 400 1260 400 {lab=d1}
C {lab_pin.sym} 1260 400 0 1 {name=l17_G lab=d1}
N 1320 370 1320 390 {lab=vdd}
C {lab_pin.sym} 1320 390 0 0 {name=l17_S lab=vdd}
N 1320 400 1340 400 {lab=vdd}
C {lab_pin.sym} 1340 400 0 0 {name=l17_B lab=vdd}
T {two fingers of XM8, 56 um2 against mismatch} 1270 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 630 20 610 {lab=e2}
C {lab_pin.sym} 20 610 0 0 {name=l18_D lab=e2}
N -20 600 -40 600 {lab=d2}
C {lab_pin.sym} -40 600 0 1 {name=l18_G lab=d2}
N 20 570 20 590 {lab=vdd}
C {lab_pin.sym} 20 590 0 0 {name=l18_S lab=vdd}
N 20 600 40 600 {lab=vdd}
C {lab_pin.sym} 40 600 0 0 {name=l18_B lab=vdd}
T {two fingers of XM9} -30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M10B nf=13 mult=1 W=91 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 630 280 610 {lab=e1}
C {lab_pin.sym} 280 610 0 0 {name=l19_D lab=e1}
N 240 600 220 600 {lab=d1}
C {lab_pin.sym} 220 600 0 1 {name=l19_G lab=d1}
N 280 570 280 590 {lab=p10}
C {lab_pin.sym} 280 590 0 0 {name=l19_S lab=p10}
N 280 600 300 600 {lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l19_B lab=vdd}
T {13 more fingers in bypass: e1 at 7.5 times its current, its pole above the boosted loop} 230 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M11B nf=13 mult=1 W=91 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 630 540 610 {lab=e2}
C {lab_pin.sym} 540 610 0 0 {name=l20_D lab=e2}
N 500 600 480 600 {lab=d2}
C {lab_pin.sym} 480 600 0 1 {name=l20_G lab=d2}
N 540 570 540 590 {lab=p11}
C {lab_pin.sym} 540 590 0 0 {name=l20_S lab=p11}
N 540 600 560 600 {lab=vdd}
C {lab_pin.sym} 560 600 0 0 {name=l20_B lab=vdd}
T {matched to XM10B} 490 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M28 nf=2 mult=1 W=4 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 630 800 610 {lab=p10}
C {lab_pin.sym} 800 610 0 0 {name=l21_D lab=p10}
N 760 600 740 600 {lab=boff}
C {lab_pin.sym} 740 600 0 1 {name=l21_G lab=boff}
N 800 570 800 590 {lab=vdd}
C {lab_pin.sym} 800 590 0 0 {name=l21_S lab=vdd}
N 800 600 820 600 {lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l21_B lab=vdd}
T {source switch, on in bypass} 750 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M29 nf=2 mult=1 W=4 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 630 1060 610 {lab=p11}
C {lab_pin.sym} 1060 610 0 0 {name=l22_D lab=p11}
N 1020 600 1000 600 {lab=boff}
C {lab_pin.sym} 1000 600 0 1 {name=l22_G lab=boff}
N 1060 570 1060 590 {lab=vdd}
C {lab_pin.sym} 1060 590 0 0 {name=l22_S lab=vdd}
N 1060 600 1080 600 {lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l22_B lab=vdd}
T {source switch} 1010 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M12 nf=25 mult=1 W=175 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 570 1320 550 {lab=e1}
C {lab_pin.sym} 1320 550 0 0 {name=l23_D lab=e1}
N 1280 600 1260 600 {lab=e1}
C {lab_pin.sym} 1260 600 0 1 {name=l23_G lab=e1}
N 1320 630 1320 650 {lab=vss}
C {lab_pin.sym} 1320 650 0 0 {name=l23_S lab=vss}
N 1320 600 1340 600 {lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=l23_B lab=vss}
T {divider diode, 0.26 nA per finger} 1270 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 nf=25 mult=1 W=175 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 770 20 750 {lab=e2}
C {lab_pin.sym} 20 750 0 0 {name=l24_D lab=e2}
N -20 800 -40 800 {lab=e2}
C {lab_pin.sym} -40 800 0 1 {name=l24_G lab=e2}
N 20 830 20 850 {lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l24_S lab=vss}
N 20 800 40 800 {lab=vss}
C {lab_pin.sym} 40 800 0 0 {name=l24_B lab=vss}
T {divider diode} -30 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=M14A nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 770 280 750 {lab=f1}
C {lab_pin.sym} 280 750 0 0 {name=l25_D lab=f1}
N 240 800 220 800 {lab=e1}
C {lab_pin.sym} 220 800 0 1 {name=l25_G lab=e1}
N 280 830 280 850 {lab=m14_1}
C {lab_pin.sym} 280 850 0 0 {name=l25_S lab=m14_1}
N 280 800 300 800 {lab=vss}
C {lab_pin.sym} 300 800 0 0 {name=l25_B lab=vss}
T {2 x 2 fingers of XM12, one finger's current at four times the area} 230 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=M14B nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 770 540 750 {lab=m14_1}
C {lab_pin.sym} 540 750 0 0 {name=l26_D lab=m14_1}
N 500 800 480 800 {lab=e1}
C {lab_pin.sym} 480 800 0 1 {name=l26_G lab=e1}
N 540 830 540 850 {lab=vss}
C {lab_pin.sym} 540 850 0 0 {name=l26_S lab=vss}
N 540 800 560 800 {lab=vss}
C {lab_pin.sym} 560 800 0 0 {name=l26_B lab=vss}
T {series unit} 490 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M15A nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 770 800 750 {lab=out}
C {lab_pin.sym} 800 750 0 0 {name=l27_D lab=out}
N 760 800 740 800 {lab=e2}
C {lab_pin.sym} 740 800 0 1 {name=l27_G lab=e2}
N 800 830 800 850 {lab=m15_1}
C {lab_pin.sym} 800 850 0 0 {name=l27_S lab=m15_1}
N 800 800 820 800 {lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l27_B lab=vss}
T {matched to XM14, sinks side 2 at out} 750 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M15B nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 770 1060 750 {lab=m15_1}
C {lab_pin.sym} 1060 750 0 0 {name=l28_D lab=m15_1}
N 1020 800 1000 800 {lab=e2}
C {lab_pin.sym} 1000 800 0 1 {name=l28_G lab=e2}
N 1060 830 1060 850 {lab=vss}
C {lab_pin.sym} 1060 850 0 0 {name=l28_S lab=vss}
N 1060 800 1080 800 {lab=vss}
C {lab_pin.sym} 1080 800 0 0 {name=l28_B lab=vss}
T {series unit} 1010 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M16 nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 770 1320 750 {lab=f1b}
C {lab_pin.sym} 1320 750 0 0 {name=l29_D lab=f1b}
N 1280 800 1260 800 {lab=e1}
C {lab_pin.sym} 1260 800 0 1 {name=l29_G lab=e1}
N 1320 830 1320 850 {lab=b1}
C {lab_pin.sym} 1320 850 0 0 {name=l29_S lab=b1}
N 1320 800 1340 800 {lab=vss}
C {lab_pin.sym} 1340 800 0 0 {name=l29_B lab=vss}
T {two fingers of XM12, twice XM14's copy} 1270 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M17 nf=2 mult=1 W=14 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 970 20 950 {lab=out}
C {lab_pin.sym} 20 950 0 0 {name=l30_D lab=out}
N -20 1000 -40 1000 {lab=e2}
C {lab_pin.sym} -40 1000 0 1 {name=l30_G lab=e2}
N 20 1030 20 1050 {lab=b2}
C {lab_pin.sym} 20 1050 0 0 {name=l30_S lab=b2}
N 20 1000 40 1000 {lab=vss}
C {lab_pin.sym} 40 1000 0 0 {name=l30_B lab=vss}
T {matched to XM16, sinks side 2 at out} -30 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=M30 nf=1 mult=1 W=2 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1030 280 1010 {lab=f1b}
C {lab_pin.sym} 280 1010 0 0 {name=l31_D lab=f1b}
N 240 1000 220 1000 {lab=f1b}
C {lab_pin.sym} 220 1000 0 1 {name=l31_G lab=f1b}
N 280 970 280 990 {lab=vdd}
C {lab_pin.sym} 280 990 0 0 {name=l31_S lab=vdd}
N 280 1000 300 1000 {lab=vdd}
C {lab_pin.sym} 300 1000 0 0 {name=l31_B lab=vdd}
T {boost mirror diode, about 30 fF of gates keeps its pole far above} 230 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=M31 nf=1 mult=1 W=2 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 1030 540 1010 {lab=out}
C {lab_pin.sym} 540 1010 0 0 {name=l32_D lab=out}
N 500 1000 480 1000 {lab=f1b}
C {lab_pin.sym} 480 1000 0 1 {name=l32_G lab=f1b}
N 540 970 540 990 {lab=vdd}
C {lab_pin.sym} 540 990 0 0 {name=l32_S lab=vdd}
N 540 1000 560 1000 {lab=vdd}
C {lab_pin.sym} 560 1000 0 0 {name=l32_B lab=vdd}
T {sources side 1 at out in bypass} 490 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M18 nf=2 mult=1 W=4 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 970 800 950 {lab=b1}
C {lab_pin.sym} 800 950 0 0 {name=l33_D lab=b1}
N 760 1000 740 1000 {lab=bon}
C {lab_pin.sym} 740 1000 0 1 {name=l33_G lab=bon}
N 800 1030 800 1050 {lab=vss}
C {lab_pin.sym} 800 1050 0 0 {name=l33_S lab=vss}
N 800 1000 820 1000 {lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l33_B lab=vss}
T {source switch, drop below 1 mV at 10 nA} 750 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M19 nf=2 mult=1 W=4 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 970 1060 950 {lab=b2}
C {lab_pin.sym} 1060 950 0 0 {name=l34_D lab=b2}
N 1020 1000 1000 1000 {lab=bon}
C {lab_pin.sym} 1000 1000 0 1 {name=l34_G lab=bon}
N 1060 1030 1060 1050 {lab=vss}
C {lab_pin.sym} 1060 1050 0 0 {name=l34_S lab=vss}
N 1060 1000 1080 1000 {lab=vss}
C {lab_pin.sym} 1080 1000 0 0 {name=l34_B lab=vss}
T {source switch} 1010 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M20 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 970 1320 950 {lab=boff}
C {lab_pin.sym} 1320 950 0 0 {name=l35_D lab=boff}
N 1280 1000 1260 1000 {lab=boost}
C {lab_pin.sym} 1260 1000 0 1 {name=l35_G lab=boost}
N 1320 1030 1320 1050 {lab=vss}
C {lab_pin.sym} 1320 1050 0 0 {name=l35_S lab=vss}
N 1320 1000 1340 1000 {lab=vss}
C {lab_pin.sym} 1340 1000 0 0 {name=l35_B lab=vss}
T {boost buffer} 1270 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M21 nf=1 mult=1 W=0.84 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1230 20 1210 {lab=boff}
C {lab_pin.sym} 20 1210 0 0 {name=l36_D lab=boff}
N -20 1200 -40 1200 {lab=boost}
C {lab_pin.sym} -40 1200 0 1 {name=l36_G lab=boost}
N 20 1170 20 1190 {lab=vdd}
C {lab_pin.sym} 20 1190 0 0 {name=l36_S lab=vdd}
N 20 1200 40 1200 {lab=vdd}
C {lab_pin.sym} 40 1200 0 0 {name=l36_B lab=vdd}
T {boost buffer} -30 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M22 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 1170 280 1150 {lab=bon}
C {lab_pin.sym} 280 1150 0 0 {name=l37_D lab=bon}
N 240 1200 220 1200 {lab=boff}
C {lab_pin.sym} 220 1200 0 1 {name=l37_G lab=boff}
N 280 1230 280 1250 {lab=vss}
C {lab_pin.sym} 280 1250 0 0 {name=l37_S lab=vss}
N 280 1200 300 1200 {lab=vss}
C {lab_pin.sym} 300 1200 0 0 {name=l37_B lab=vss}
T {boost buffer} 230 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M23 nf=1 mult=1 W=0.84 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 1230 540 1210 {lab=bon}
C {lab_pin.sym} 540 1210 0 0 {name=l38_D lab=bon}
N 500 1200 480 1200 {lab=boff}
C {lab_pin.sym} 480 1200 0 1 {name=l38_G lab=boff}
N 540 1170 540 1190 {lab=vdd}
C {lab_pin.sym} 540 1190 0 0 {name=l38_S lab=vdd}
N 540 1200 560 1200 {lab=vdd}
C {lab_pin.sym} 560 1200 0 0 {name=l38_B lab=vdd}
T {boost buffer} 490 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=M24A nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 1230 800 1210 {lab=f1}
C {lab_pin.sym} 800 1210 0 0 {name=l39_D lab=f1}
N 760 1200 740 1200 {lab=f1}
C {lab_pin.sym} 740 1200 0 1 {name=l39_G lab=f1}
N 800 1170 800 1190 {lab=m24_1}
C {lab_pin.sym} 800 1190 0 0 {name=l39_S lab=m24_1}
N 800 1200 820 1200 {lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l39_B lab=vdd}
T {side 1 turned into a source, 3 x 3 units against mismatch} 750 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M24B nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1230 1060 1210 {lab=m24_1}
C {lab_pin.sym} 1060 1210 0 0 {name=l40_D lab=m24_1}
N 1020 1200 1000 1200 {lab=f1}
C {lab_pin.sym} 1000 1200 0 1 {name=l40_G lab=f1}
N 1060 1170 1060 1190 {lab=m24_2}
C {lab_pin.sym} 1060 1190 0 0 {name=l40_S lab=m24_2}
N 1060 1200 1080 1200 {lab=vdd}
C {lab_pin.sym} 1080 1200 0 0 {name=l40_B lab=vdd}
T {series unit} 1010 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=M24C nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 1230 1320 1210 {lab=m24_2}
C {lab_pin.sym} 1320 1210 0 0 {name=l41_D lab=m24_2}
N 1280 1200 1260 1200 {lab=f1}
C {lab_pin.sym} 1260 1200 0 1 {name=l41_G lab=f1}
N 1320 1170 1320 1190 {lab=vdd}
C {lab_pin.sym} 1320 1190 0 0 {name=l41_S lab=vdd}
N 1320 1200 1340 1200 {lab=vdd}
C {lab_pin.sym} 1340 1200 0 0 {name=l41_B lab=vdd}
T {series unit} 1270 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M25A nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1430 20 1410 {lab=out}
C {lab_pin.sym} 20 1410 0 0 {name=l42_D lab=out}
N -20 1400 -40 1400 {lab=f1}
C {lab_pin.sym} -40 1400 0 1 {name=l42_G lab=f1}
N 20 1370 20 1390 {lab=m25_1}
C {lab_pin.sym} 20 1390 0 0 {name=l42_S lab=m25_1}
N 20 1400 40 1400 {lab=vdd}
C {lab_pin.sym} 40 1400 0 0 {name=l42_B lab=vdd}
T {sources side 1 at out, same stack as XM24} -30 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=M25B nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1430 280 1410 {lab=m25_1}
C {lab_pin.sym} 280 1410 0 0 {name=l43_D lab=m25_1}
N 240 1400 220 1400 {lab=f1}
C {lab_pin.sym} 220 1400 0 1 {name=l43_G lab=f1}
N 280 1370 280 1390 {lab=m25_2}
C {lab_pin.sym} 280 1390 0 0 {name=l43_S lab=m25_2}
N 280 1400 300 1400 {lab=vdd}
C {lab_pin.sym} 300 1400 0 0 {name=l43_B lab=vdd}
T {series unit} 230 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=M25C nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 1430 540 1410 {lab=m25_2}
C {lab_pin.sym} 540 1410 0 0 {name=l44_D lab=m25_2}
N 500 1400 480 1400 {lab=f1}
C {lab_pin.sym} 480 1400 0 1 {name=l44_G lab=f1}
N 540 1370 540 1390 {lab=vdd}
C {lab_pin.sym} 540 1390 0 0 {name=l44_S lab=vdd}
N 540 1400 560 1400 {lab=vdd}
C {lab_pin.sym} 560 1400 0 0 {name=l44_B lab=vdd}
T {series unit} 490 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1400 0 0 {name=M26A nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 1430 800 1410 {lab=out}
C {lab_pin.sym} 800 1410 0 0 {name=l45_D lab=out}
N 760 1400 740 1400 {lab=ib}
C {lab_pin.sym} 740 1400 0 1 {name=l45_G lab=ib}
N 800 1370 800 1390 {lab=m26_1}
C {lab_pin.sym} 800 1390 0 0 {name=l45_S lab=m26_1}
N 800 1400 820 1400 {lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l45_B lab=vdd}
T {3 fingers of XM1 in a 6-unit stack, fixed 0.5 nA against the cmc sink} 750 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1400 0 0 {name=M26B nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 1430 1060 1410 {lab=m26_1}
C {lab_pin.sym} 1060 1410 0 0 {name=l46_D lab=m26_1}
N 1020 1400 1000 1400 {lab=ib}
C {lab_pin.sym} 1000 1400 0 1 {name=l46_G lab=ib}
N 1060 1370 1060 1390 {lab=m26_2}
C {lab_pin.sym} 1060 1390 0 0 {name=l46_S lab=m26_2}
N 1060 1400 1080 1400 {lab=vdd}
C {lab_pin.sym} 1080 1400 0 0 {name=l46_B lab=vdd}
T {series unit} 1010 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=M26C nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 1430 1320 1410 {lab=m26_2}
C {lab_pin.sym} 1320 1410 0 0 {name=l47_D lab=m26_2}
N 1280 1400 1260 1400 {lab=ib}
C {lab_pin.sym} 1260 1400 0 1 {name=l47_G lab=ib}
N 1320 1370 1320 1390 {lab=m26_3}
C {lab_pin.sym} 1320 1390 0 0 {name=l47_S lab=m26_3}
N 1320 1400 1340 1400 {lab=vdd}
C {lab_pin.sym} 1340 1400 0 0 {name=l47_B lab=vdd}
T {series unit} 1270 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M26D nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1630 20 1610 {lab=m26_3}
C {lab_pin.sym} 20 1610 0 0 {name=l48_D lab=m26_3}
N -20 1600 -40 1600 {lab=ib}
C {lab_pin.sym} -40 1600 0 1 {name=l48_G lab=ib}
N 20 1570 20 1590 {lab=m26_4}
C {lab_pin.sym} 20 1590 0 0 {name=l48_S lab=m26_4}
N 20 1600 40 1600 {lab=vdd}
C {lab_pin.sym} 40 1600 0 0 {name=l48_B lab=vdd}
T {series unit} -30 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1600 0 0 {name=M26E nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 1630 280 1610 {lab=m26_4}
C {lab_pin.sym} 280 1610 0 0 {name=l49_D lab=m26_4}
N 240 1600 220 1600 {lab=ib}
C {lab_pin.sym} 220 1600 0 1 {name=l49_G lab=ib}
N 280 1570 280 1590 {lab=m26_5}
C {lab_pin.sym} 280 1590 0 0 {name=l49_S lab=m26_5}
N 280 1600 300 1600 {lab=vdd}
C {lab_pin.sym} 300 1600 0 0 {name=l49_B lab=vdd}
T {series unit} 230 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=M26F nf=3 mult=1 W=21 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 1630 540 1610 {lab=m26_5}
C {lab_pin.sym} 540 1610 0 0 {name=l50_D lab=m26_5}
N 500 1600 480 1600 {lab=ib}
C {lab_pin.sym} 480 1600 0 1 {name=l50_G lab=ib}
N 540 1570 540 1590 {lab=vdd}
C {lab_pin.sym} 540 1590 0 0 {name=l50_S lab=vdd}
N 540 1600 560 1600 {lab=vdd}
C {lab_pin.sym} 560 1600 0 0 {name=l50_B lab=vdd}
T {series unit} 490 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=M27A nf=3 mult=1 W=21 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 1570 800 1550 {lab=out}
C {lab_pin.sym} 800 1550 0 0 {name=l51_D lab=out}
N 760 1600 740 1600 {lab=cmc}
C {lab_pin.sym} 740 1600 0 1 {name=l51_G lab=cmc}
N 800 1630 800 1650 {lab=m27_1}
C {lab_pin.sym} 800 1650 0 0 {name=l51_S lab=m27_1}
N 800 1600 820 1600 {lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l51_B lab=vss}
T {cmc sink, 3 x 3 units of the stab_cm diode's finger} 750 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M27B nf=3 mult=1 W=21 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 1570 1060 1550 {lab=m27_1}
C {lab_pin.sym} 1060 1550 0 0 {name=l52_D lab=m27_1}
N 1020 1600 1000 1600 {lab=cmc}
C {lab_pin.sym} 1000 1600 0 1 {name=l52_G lab=cmc}
N 1060 1630 1060 1650 {lab=m27_2}
C {lab_pin.sym} 1060 1650 0 0 {name=l52_S lab=m27_2}
N 1060 1600 1080 1600 {lab=vss}
C {lab_pin.sym} 1080 1600 0 0 {name=l52_B lab=vss}
T {series unit} 1010 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=M27C nf=3 mult=1 W=21 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 1570 1320 1550 {lab=m27_2}
C {lab_pin.sym} 1320 1550 0 0 {name=l53_D lab=m27_2}
N 1280 1600 1260 1600 {lab=cmc}
C {lab_pin.sym} 1260 1600 0 1 {name=l53_G lab=cmc}
N 1320 1630 1320 1650 {lab=vss}
C {lab_pin.sym} 1320 1650 0 0 {name=l53_S lab=vss}
N 1320 1600 1340 1600 {lab=vss}
C {lab_pin.sym} 1340 1600 0 0 {name=l53_B lab=vss}
T {series unit} 1270 1645 0 0 0.15 0.15 {}
