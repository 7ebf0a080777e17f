v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo_res: typed out by cells/mksch.py from pseudo_res.cell, edit the table and rerun} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=sum}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vs}
C {iopin.sym} -200 40 0 0 {name=p3 lab=vsum_ref}
C {iopin.sym} -200 60 0 0 {name=p4 lab=bypass}
C {iopin.sym} -200 80 0 0 {name=p5 lab=precharge}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 nf=2 mult=1 W=8 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=sum}
C {lab_pin.sym} 20 -50 0 0 {name=l0_D lab=sum}
N -20 0 -40 0 {lab=sum}
C {lab_pin.sym} -40 0 0 1 {name=l0_G lab=sum}
N 20 30 20 50 {lab=vs}
C {lab_pin.sym} 20 50 0 0 {name=l0_S lab=vs}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l0_B lab=vss}
T {forward diode, 0.33 V at 20 pA and -40 C} -30 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 nf=2 mult=1 W=8 L=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -30 280 -50 {lab=vs}
C {lab_pin.sym} 280 -50 0 0 {name=l1_D lab=vs}
N 240 0 220 0 {lab=vs}
C {lab_pin.sym} 220 0 0 1 {name=l1_G lab=vs}
N 280 30 280 50 {lab=sum}
C {lab_pin.sym} 280 50 0 0 {name=l1_S lab=sum}
N 280 0 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l1_B lab=vss}
T {reverse diode, matched to XM1} 230 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 nf=1 mult=1 W=0.42 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 -30 540 -50 {lab=sum}
C {lab_pin.sym} 540 -50 0 0 {name=l2_D lab=sum}
N 500 0 480 0 {lab=byp}
C {lab_pin.sym} 480 0 0 1 {name=l2_G lab=byp}
N 540 30 540 50 {lab=vs}
C {lab_pin.sym} 540 50 0 0 {name=l2_S lab=vs}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l2_B lab=vss}
T {bypass, 10 kohm on, small gate charge at release} 490 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 nf=1 mult=1 W=0.42 L=0.5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 800 -30 800 -50 {lab=vs}
C {lab_pin.sym} 800 -50 0 0 {name=l3_D lab=vs}
N 760 0 740 0 {lab=pre}
C {lab_pin.sym} 740 0 0 1 {name=l3_G lab=pre}
N 800 30 800 50 {lab=vsum_ref}
C {lab_pin.sym} 800 50 0 0 {name=l3_S lab=vsum_ref}
N 800 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l3_B lab=vss}
T {precharge, 10 kohm on} 750 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 -30 1060 -50 {lab=bypb}
C {lab_pin.sym} 1060 -50 0 0 {name=l4_D lab=bypb}
N 1020 0 1000 0 {lab=bypass}
C {lab_pin.sym} 1000 0 0 1 {name=l4_G lab=bypass}
N 1060 30 1060 50 {lab=vss}
C {lab_pin.sym} 1060 50 0 0 {name=l4_S lab=vss}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l4_B lab=vss}
T {bypass buffer} 1010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M6 nf=1 mult=1 W=0.84 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 30 1320 10 {lab=bypb}
C {lab_pin.sym} 1320 10 0 0 {name=l5_D lab=bypb}
N 1280 0 1260 0 {lab=bypass}
C {lab_pin.sym} 1260 0 0 1 {name=l5_G lab=bypass}
N 1320 -30 1320 -10 {lab=vdd}
C {lab_pin.sym} 1320 -10 0 0 {name=l5_S lab=vdd}
N 1320 0 1340 0 {lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l5_B lab=vdd}
T {bypass buffer} 1270 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=byp}
C {lab_pin.sym} 20 150 0 0 {name=l6_D lab=byp}
N -20 200 -40 200 {lab=bypb}
C {lab_pin.sym} -40 200 0 1 {name=l6_G lab=bypb}
N 20 230 20 250 {lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l6_S lab=vss}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 0 0 {name=l6_B lab=vss}
T {bypass buffer} -30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M8 nf=1 mult=1 W=0.84 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 230 280 210 {lab=byp}
C {lab_pin.sym} 280 210 0 0 {name=l7_D lab=byp}
N 240 200 220 200 {lab=bypb}
C {lab_pin.sym} 220 200 0 1 {name=l7_G lab=bypb}
N 280 170 280 190 {lab=vdd}
C {lab_pin.sym} 280 190 0 0 {name=l7_S lab=vdd}
N 280 200 300 200 {lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l7_B lab=vdd}
T {bypass buffer} 230 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M9 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 170 540 150 {lab=preb}
C {lab_pin.sym} 540 150 0 0 {name=l8_D lab=preb}
N 500 200 480 200 {lab=precharge}
C {lab_pin.sym} 480 200 0 1 {name=l8_G lab=precharge}
N 540 230 540 250 {lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l8_S lab=vss}
N 540 200 560 200 {lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l8_B lab=vss}
T {precharge buffer} 490 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M10 nf=1 mult=1 W=0.84 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 230 800 210 {lab=preb}
C {lab_pin.sym} 800 210 0 0 {name=l9_D lab=preb}
N 760 200 740 200 {lab=precharge}
C {lab_pin.sym} 740 200 0 1 {name=l9_G lab=precharge}
N 800 170 800 190 {lab=vdd}
C {lab_pin.sym} 800 190 0 0 {name=l9_S lab=vdd}
N 800 200 820 200 {lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l9_B lab=vdd}
T {precharge buffer} 750 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M11 nf=1 mult=1 W=0.42 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1060 170 1060 150 {lab=pre}
C {lab_pin.sym} 1060 150 0 0 {name=l10_D lab=pre}
N 1020 200 1000 200 {lab=preb}
C {lab_pin.sym} 1000 200 0 1 {name=l10_G lab=preb}
N 1060 230 1060 250 {lab=vss}
C {lab_pin.sym} 1060 250 0 0 {name=l10_S lab=vss}
N 1060 200 1080 200 {lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l10_B lab=vss}
T {precharge buffer} 1010 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M12 nf=1 mult=1 W=0.84 L=0.15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 230 1320 210 {lab=pre}
C {lab_pin.sym} 1320 210 0 0 {name=l11_D lab=pre}
N 1280 200 1260 200 {lab=preb}
C {lab_pin.sym} 1260 200 0 1 {name=l11_G lab=preb}
N 1320 170 1320 190 {lab=vdd}
C {lab_pin.sym} 1320 190 0 0 {name=l11_S lab=vdd}
N 1320 200 1340 200 {lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l11_B lab=vdd}
T {precharge buffer} 1270 245 0 0 0.15 0.15 {}
