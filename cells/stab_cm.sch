v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stab_cm: typed out by cells/mksch.py from stab_cm.cell, edit the table and rerun} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p3 lab=sum_p}
C {iopin.sym} -200 60 0 0 {name=p4 lab=sum_n}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vsum_ref}
C {iopin.sym} -200 100 0 0 {name=p6 lab=cmc}
C {iopin.sym} -200 120 0 0 {name=p7 lab=ib}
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
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 nf=40 mult=1 W=280 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 30 280 10 {lab=tail}
C {lab_pin.sym} 280 10 0 0 {name=l1_D lab=tail}
N 240 0 220 0 {lab=ib}
C {lab_pin.sym} 220 0 0 1 {name=l1_G lab=ib}
N 280 -30 280 -10 {lab=vdd}
C {lab_pin.sym} 280 -10 0 0 {name=l1_S lab=vdd}
N 280 0 300 0 {lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l1_B lab=vdd}
T {tail, 40 nA} 230 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M10 nf=5 mult=1 W=35 L=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 30 540 10 {lab=cmc}
C {lab_pin.sym} 540 10 0 0 {name=l2_D lab=cmc}
N 500 0 480 0 {lab=ib}
C {lab_pin.sym} 480 0 0 1 {name=l2_G lab=ib}
N 540 -30 540 -10 {lab=vdd}
C {lab_pin.sym} 540 -10 0 0 {name=l2_S lab=vdd}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l2_B lab=vdd}
T {5 nA standing current, 0.5 nA per stab_ota sink} 490 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M3 nf=1 mult=1 W=2 L=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 30 800 10 {lab=sense}
C {lab_pin.sym} 800 10 0 0 {name=l3_D lab=sense}
N 760 0 740 0 {lab=sum_p}
C {lab_pin.sym} 740 0 0 1 {name=l3_G lab=sum_p}
N 800 -30 800 -10 {lab=tail}
C {lab_pin.sym} 800 -10 0 0 {name=l3_S lab=tail}
N 800 0 820 0 {lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l3_B lab=tail}
T {gate sense, about 20 fF on the summing node} 750 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M4 nf=1 mult=1 W=2 L=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 30 1060 10 {lab=sense}
C {lab_pin.sym} 1060 10 0 0 {name=l4_D lab=sense}
N 1020 0 1000 0 {lab=sum_n}
C {lab_pin.sym} 1000 0 0 1 {name=l4_G lab=sum_n}
N 1060 -30 1060 -10 {lab=tail}
C {lab_pin.sym} 1060 -10 0 0 {name=l4_S lab=tail}
N 1060 0 1080 0 {lab=tail}
C {lab_pin.sym} 1080 0 0 0 {name=l4_B lab=tail}
T {gate sense, matched to XM3} 1010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M5 nf=1 mult=1 W=2 L=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 30 1320 10 {lab=cmc}
C {lab_pin.sym} 1320 10 0 0 {name=l5_D lab=cmc}
N 1280 0 1260 0 {lab=vsum_ref}
C {lab_pin.sym} 1260 0 0 1 {name=l5_G lab=vsum_ref}
N 1320 -30 1320 -10 {lab=tail}
C {lab_pin.sym} 1320 -10 0 0 {name=l5_S lab=tail}
N 1320 0 1340 0 {lab=tail}
C {lab_pin.sym} 1340 0 0 0 {name=l5_B lab=tail}
T {reference half} 1270 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 nf=1 mult=1 W=2 L=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 230 20 210 {lab=cmc}
C {lab_pin.sym} 20 210 0 0 {name=l6_D lab=cmc}
N -20 200 -40 200 {lab=vsum_ref}
C {lab_pin.sym} -40 200 0 1 {name=l6_G lab=vsum_ref}
N 20 170 20 190 {lab=tail}
C {lab_pin.sym} 20 190 0 0 {name=l6_S lab=tail}
N 20 200 40 200 {lab=tail}
C {lab_pin.sym} 40 200 0 0 {name=l6_B lab=tail}
T {reference half} -30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M7 nf=4 mult=1 W=28 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 170 280 150 {lab=sense}
C {lab_pin.sym} 280 150 0 0 {name=l7_D lab=sense}
N 240 200 220 200 {lab=sense}
C {lab_pin.sym} 220 200 0 1 {name=l7_G lab=sense}
N 280 230 280 250 {lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l7_S lab=vss}
N 280 200 300 200 {lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=l7_B lab=vss}
T {mirror diode} 230 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M9 nf=4 mult=1 W=28 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 170 540 150 {lab=cmc}
C {lab_pin.sym} 540 150 0 0 {name=l8_D lab=cmc}
N 500 200 480 200 {lab=sense}
C {lab_pin.sym} 480 200 0 1 {name=l8_G lab=sense}
N 540 230 540 250 {lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l8_S lab=vss}
N 540 200 560 200 {lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l8_B lab=vss}
T {mirror copy, so cmc takes the whole difference of the halves} 490 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M8 nf=10 mult=1 W=70 L=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 170 800 150 {lab=cmc}
C {lab_pin.sym} 800 150 0 0 {name=l9_D lab=cmc}
N 760 200 740 200 {lab=cmc}
C {lab_pin.sym} 740 200 0 1 {name=l9_G lab=cmc}
N 800 230 800 250 {lab=vss}
C {lab_pin.sym} 800 250 0 0 {name=l9_S lab=vss}
N 800 200 820 200 {lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l9_B lab=vss}
T {cmc diode, 10 fingers of the stab_ota sink unit} 750 245 0 0 0.15 0.15 {}
