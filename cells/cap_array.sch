v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array: typed out by cells/mksch.py from cap_array.cell, edit the table and rerun} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=sump}
C {iopin.sym} -200 20 0 0 {name=p2 lab=sumn}
C {iopin.sym} -200 40 0 0 {name=p3 lab=cinp}
C {iopin.sym} -200 60 0 0 {name=p4 lab=cinn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=outp}
C {iopin.sym} -200 100 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vsp}
C {iopin.sym} -200 140 0 0 {name=p8 lab=vsn}
C {iopin.sym} -200 160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CINP1 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 0 -30 0 -50 {lab=sump}
C {lab_pin.sym} 0 -50 0 0 {name=l0_c0 lab=sump}
N 0 30 0 50 {lab=cinp}
C {lab_pin.sym} 0 50 0 0 {name=l0_c1 lab=cinp}
T {Cin unit, 10 x 400 fF sets the gain against one Cf unit} -30 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CINP2 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 260 -30 260 -50 {lab=sump}
C {lab_pin.sym} 260 -50 0 0 {name=l1_c0 lab=sump}
N 260 30 260 50 {lab=cinp}
C {lab_pin.sym} 260 50 0 0 {name=l1_c1 lab=cinp}
T {Cin unit} 230 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CINP3 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 520 -30 520 -50 {lab=sump}
C {lab_pin.sym} 520 -50 0 0 {name=l2_c0 lab=sump}
N 520 30 520 50 {lab=cinp}
C {lab_pin.sym} 520 50 0 0 {name=l2_c1 lab=cinp}
T {Cin unit} 490 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CINP4 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 780 -30 780 -50 {lab=sump}
C {lab_pin.sym} 780 -50 0 0 {name=l3_c0 lab=sump}
N 780 30 780 50 {lab=cinp}
C {lab_pin.sym} 780 50 0 0 {name=l3_c1 lab=cinp}
T {Cin unit} 750 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CINP5 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1040 -30 1040 -50 {lab=sump}
C {lab_pin.sym} 1040 -50 0 0 {name=l4_c0 lab=sump}
N 1040 30 1040 50 {lab=cinp}
C {lab_pin.sym} 1040 50 0 0 {name=l4_c1 lab=cinp}
T {Cin unit} 1010 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CINP6 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1300 -30 1300 -50 {lab=sump}
C {lab_pin.sym} 1300 -50 0 0 {name=l5_c0 lab=sump}
N 1300 30 1300 50 {lab=cinp}
C {lab_pin.sym} 1300 50 0 0 {name=l5_c1 lab=cinp}
T {Cin unit} 1270 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CINP7 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 0 170 0 150 {lab=sump}
C {lab_pin.sym} 0 150 0 0 {name=l6_c0 lab=sump}
N 0 230 0 250 {lab=cinp}
C {lab_pin.sym} 0 250 0 0 {name=l6_c1 lab=cinp}
T {Cin unit} -30 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=CINP8 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 260 170 260 150 {lab=sump}
C {lab_pin.sym} 260 150 0 0 {name=l7_c0 lab=sump}
N 260 230 260 250 {lab=cinp}
C {lab_pin.sym} 260 250 0 0 {name=l7_c1 lab=cinp}
T {Cin unit} 230 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CINP9 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 520 170 520 150 {lab=sump}
C {lab_pin.sym} 520 150 0 0 {name=l8_c0 lab=sump}
N 520 230 520 250 {lab=cinp}
C {lab_pin.sym} 520 250 0 0 {name=l8_c1 lab=cinp}
T {Cin unit} 490 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CINP10 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 780 170 780 150 {lab=sump}
C {lab_pin.sym} 780 150 0 0 {name=l9_c0 lab=sump}
N 780 230 780 250 {lab=cinp}
C {lab_pin.sym} 780 250 0 0 {name=l9_c1 lab=cinp}
T {Cin unit} 750 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CINN1 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1040 170 1040 150 {lab=sumn}
C {lab_pin.sym} 1040 150 0 0 {name=l10_c0 lab=sumn}
N 1040 230 1040 250 {lab=cinn}
C {lab_pin.sym} 1040 250 0 0 {name=l10_c1 lab=cinn}
T {Cin unit, common centroid with the p side} 1010 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CINN2 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1300 170 1300 150 {lab=sumn}
C {lab_pin.sym} 1300 150 0 0 {name=l11_c0 lab=sumn}
N 1300 230 1300 250 {lab=cinn}
C {lab_pin.sym} 1300 250 0 0 {name=l11_c1 lab=cinn}
T {Cin unit} 1270 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CINN3 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 0 370 0 350 {lab=sumn}
C {lab_pin.sym} 0 350 0 0 {name=l12_c0 lab=sumn}
N 0 430 0 450 {lab=cinn}
C {lab_pin.sym} 0 450 0 0 {name=l12_c1 lab=cinn}
T {Cin unit} -30 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 400 0 0 {name=CINN4 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 260 370 260 350 {lab=sumn}
C {lab_pin.sym} 260 350 0 0 {name=l13_c0 lab=sumn}
N 260 430 260 450 {lab=cinn}
C {lab_pin.sym} 260 450 0 0 {name=l13_c1 lab=cinn}
T {Cin unit} 230 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=CINN5 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 520 370 520 350 {lab=sumn}
C {lab_pin.sym} 520 350 0 0 {name=l14_c0 lab=sumn}
N 520 430 520 450 {lab=cinn}
C {lab_pin.sym} 520 450 0 0 {name=l14_c1 lab=cinn}
T {Cin unit} 490 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 400 0 0 {name=CINN6 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 780 370 780 350 {lab=sumn}
C {lab_pin.sym} 780 350 0 0 {name=l15_c0 lab=sumn}
N 780 430 780 450 {lab=cinn}
C {lab_pin.sym} 780 450 0 0 {name=l15_c1 lab=cinn}
T {Cin unit} 750 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=CINN7 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1040 370 1040 350 {lab=sumn}
C {lab_pin.sym} 1040 350 0 0 {name=l16_c0 lab=sumn}
N 1040 430 1040 450 {lab=cinn}
C {lab_pin.sym} 1040 450 0 0 {name=l16_c1 lab=cinn}
T {Cin unit} 1010 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CINN8 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1300 370 1300 350 {lab=sumn}
C {lab_pin.sym} 1300 350 0 0 {name=l17_c0 lab=sumn}
N 1300 430 1300 450 {lab=cinn}
C {lab_pin.sym} 1300 450 0 0 {name=l17_c1 lab=cinn}
T {Cin unit} 1270 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CINN9 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 0 570 0 550 {lab=sumn}
C {lab_pin.sym} 0 550 0 0 {name=l18_c0 lab=sumn}
N 0 630 0 650 {lab=cinn}
C {lab_pin.sym} 0 650 0 0 {name=l18_c1 lab=cinn}
T {Cin unit} -30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CINN10 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 260 570 260 550 {lab=sumn}
C {lab_pin.sym} 260 550 0 0 {name=l19_c0 lab=sumn}
N 260 630 260 650 {lab=cinn}
C {lab_pin.sym} 260 650 0 0 {name=l19_c1 lab=cinn}
T {Cin unit} 230 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CFP1 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 520 570 520 550 {lab=sump}
C {lab_pin.sym} 520 550 0 0 {name=l20_c0 lab=sump}
N 520 630 520 650 {lab=outp}
C {lab_pin.sym} 520 650 0 0 {name=l20_c1 lab=outp}
T {Cf, one unit beside the centre of the Cin block} 490 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 600 0 0 {name=CFN1 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 780 570 780 550 {lab=sumn}
C {lab_pin.sym} 780 550 0 0 {name=l21_c0 lab=sumn}
N 780 630 780 650 {lab=outn}
C {lab_pin.sym} 780 650 0 0 {name=l21_c1 lab=outn}
T {Cf, the p unit turned half a turn about the centre} 750 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CDP1 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1040 570 1040 550 {lab=sump}
C {lab_pin.sym} 1040 550 0 0 {name=l22_c0 lab=sump}
N 1040 630 1040 650 {lab=vsp}
C {lab_pin.sym} 1040 650 0 0 {name=l22_c1 lab=vsp}
T {Cd unit, 7 x 400 fF damps the stabilizer loop} 1010 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=CDP2 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1300 570 1300 550 {lab=sump}
C {lab_pin.sym} 1300 550 0 0 {name=l23_c0 lab=sump}
N 1300 630 1300 650 {lab=vsp}
C {lab_pin.sym} 1300 650 0 0 {name=l23_c1 lab=vsp}
T {Cd unit} 1270 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CDP3 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 0 770 0 750 {lab=sump}
C {lab_pin.sym} 0 750 0 0 {name=l24_c0 lab=sump}
N 0 830 0 850 {lab=vsp}
C {lab_pin.sym} 0 850 0 0 {name=l24_c1 lab=vsp}
T {Cd unit} -30 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 800 0 0 {name=CDP4 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 260 770 260 750 {lab=sump}
C {lab_pin.sym} 260 750 0 0 {name=l25_c0 lab=sump}
N 260 830 260 850 {lab=vsp}
C {lab_pin.sym} 260 850 0 0 {name=l25_c1 lab=vsp}
T {Cd unit} 230 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=CDP5 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 520 770 520 750 {lab=sump}
C {lab_pin.sym} 520 750 0 0 {name=l26_c0 lab=sump}
N 520 830 520 850 {lab=vsp}
C {lab_pin.sym} 520 850 0 0 {name=l26_c1 lab=vsp}
T {Cd unit} 490 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 800 0 0 {name=CDP6 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 780 770 780 750 {lab=sump}
C {lab_pin.sym} 780 750 0 0 {name=l27_c0 lab=sump}
N 780 830 780 850 {lab=vsp}
C {lab_pin.sym} 780 850 0 0 {name=l27_c1 lab=vsp}
T {Cd unit} 750 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 800 0 0 {name=CDP7 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1040 770 1040 750 {lab=sump}
C {lab_pin.sym} 1040 750 0 0 {name=l28_c0 lab=sump}
N 1040 830 1040 850 {lab=vsp}
C {lab_pin.sym} 1040 850 0 0 {name=l28_c1 lab=vsp}
T {Cd unit} 1010 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=CDN1 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1300 770 1300 750 {lab=sumn}
C {lab_pin.sym} 1300 750 0 0 {name=l29_c0 lab=sumn}
N 1300 830 1300 850 {lab=vsn}
C {lab_pin.sym} 1300 850 0 0 {name=l29_c1 lab=vsn}
T {Cd unit, matched to the p side} 1270 845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CDN2 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 0 970 0 950 {lab=sumn}
C {lab_pin.sym} 0 950 0 0 {name=l30_c0 lab=sumn}
N 0 1030 0 1050 {lab=vsn}
C {lab_pin.sym} 0 1050 0 0 {name=l30_c1 lab=vsn}
T {Cd unit} -30 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1000 0 0 {name=CDN3 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 260 970 260 950 {lab=sumn}
C {lab_pin.sym} 260 950 0 0 {name=l31_c0 lab=sumn}
N 260 1030 260 1050 {lab=vsn}
C {lab_pin.sym} 260 1050 0 0 {name=l31_c1 lab=vsn}
T {Cd unit} 230 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1000 0 0 {name=CDN4 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 520 970 520 950 {lab=sumn}
C {lab_pin.sym} 520 950 0 0 {name=l32_c0 lab=sumn}
N 520 1030 520 1050 {lab=vsn}
C {lab_pin.sym} 520 1050 0 0 {name=l32_c1 lab=vsn}
T {Cd unit} 490 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1000 0 0 {name=CDN5 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 780 970 780 950 {lab=sumn}
C {lab_pin.sym} 780 950 0 0 {name=l33_c0 lab=sumn}
N 780 1030 780 1050 {lab=vsn}
C {lab_pin.sym} 780 1050 0 0 {name=l33_c1 lab=vsn}
T {Cd unit} 750 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1000 0 0 {name=CDN6 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1040 970 1040 950 {lab=sumn}
C {lab_pin.sym} 1040 950 0 0 {name=l34_c0 lab=sumn}
N 1040 1030 1040 1050 {lab=vsn}
C {lab_pin.sym} 1040 1050 0 0 {name=l34_c1 lab=vsn}
T {Cd unit} 1010 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1000 0 0 {name=CDN7 MF=1 W=14 L=14 model=cap_mim_m3_1 spiceprefix=X}
N 1300 970 1300 950 {lab=sumn}
C {lab_pin.sym} 1300 950 0 0 {name=l35_c0 lab=sumn}
N 1300 1030 1300 1050 {lab=vsn}
C {lab_pin.sym} 1300 1050 0 0 {name=l35_c1 lab=vsn}
T {Cd unit} 1270 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CSP1 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 1170 0 1150 {lab=vsp}
C {lab_pin.sym} 0 1150 0 0 {name=l36_c0 lab=vsp}
N 0 1230 0 1250 {lab=vss}
C {lab_pin.sym} 0 1250 0 0 {name=l36_c1 lab=vss}
T {Cs unit, 40 x 1.27 pF sets the stabilizer's integrator} -30 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1200 0 0 {name=CSP2 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 1170 260 1150 {lab=vsp}
C {lab_pin.sym} 260 1150 0 0 {name=l37_c0 lab=vsp}
N 260 1230 260 1250 {lab=vss}
C {lab_pin.sym} 260 1250 0 0 {name=l37_c1 lab=vss}
T {Cs unit} 230 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=CSP3 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 1170 520 1150 {lab=vsp}
C {lab_pin.sym} 520 1150 0 0 {name=l38_c0 lab=vsp}
N 520 1230 520 1250 {lab=vss}
C {lab_pin.sym} 520 1250 0 0 {name=l38_c1 lab=vss}
T {Cs unit} 490 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1200 0 0 {name=CSP4 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 1170 780 1150 {lab=vsp}
C {lab_pin.sym} 780 1150 0 0 {name=l39_c0 lab=vsp}
N 780 1230 780 1250 {lab=vss}
C {lab_pin.sym} 780 1250 0 0 {name=l39_c1 lab=vss}
T {Cs unit} 750 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1200 0 0 {name=CSP5 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 1170 1040 1150 {lab=vsp}
C {lab_pin.sym} 1040 1150 0 0 {name=l40_c0 lab=vsp}
N 1040 1230 1040 1250 {lab=vss}
C {lab_pin.sym} 1040 1250 0 0 {name=l40_c1 lab=vss}
T {Cs unit} 1010 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 0 0 {name=CSP6 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 1170 1300 1150 {lab=vsp}
C {lab_pin.sym} 1300 1150 0 0 {name=l41_c0 lab=vsp}
N 1300 1230 1300 1250 {lab=vss}
C {lab_pin.sym} 1300 1250 0 0 {name=l41_c1 lab=vss}
T {Cs unit} 1270 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CSP7 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 1370 0 1350 {lab=vsp}
C {lab_pin.sym} 0 1350 0 0 {name=l42_c0 lab=vsp}
N 0 1430 0 1450 {lab=vss}
C {lab_pin.sym} 0 1450 0 0 {name=l42_c1 lab=vss}
T {Cs unit} -30 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1400 0 0 {name=CSP8 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 1370 260 1350 {lab=vsp}
C {lab_pin.sym} 260 1350 0 0 {name=l43_c0 lab=vsp}
N 260 1430 260 1450 {lab=vss}
C {lab_pin.sym} 260 1450 0 0 {name=l43_c1 lab=vss}
T {Cs unit} 230 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1400 0 0 {name=CSP9 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 1370 520 1350 {lab=vsp}
C {lab_pin.sym} 520 1350 0 0 {name=l44_c0 lab=vsp}
N 520 1430 520 1450 {lab=vss}
C {lab_pin.sym} 520 1450 0 0 {name=l44_c1 lab=vss}
T {Cs unit} 490 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1400 0 0 {name=CSP10 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 1370 780 1350 {lab=vsp}
C {lab_pin.sym} 780 1350 0 0 {name=l45_c0 lab=vsp}
N 780 1430 780 1450 {lab=vss}
C {lab_pin.sym} 780 1450 0 0 {name=l45_c1 lab=vss}
T {Cs unit} 750 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1400 0 0 {name=CSP11 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 1370 1040 1350 {lab=vsp}
C {lab_pin.sym} 1040 1350 0 0 {name=l46_c0 lab=vsp}
N 1040 1430 1040 1450 {lab=vss}
C {lab_pin.sym} 1040 1450 0 0 {name=l46_c1 lab=vss}
T {Cs unit} 1010 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1400 0 0 {name=CSP12 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 1370 1300 1350 {lab=vsp}
C {lab_pin.sym} 1300 1350 0 0 {name=l47_c0 lab=vsp}
N 1300 1430 1300 1450 {lab=vss}
C {lab_pin.sym} 1300 1450 0 0 {name=l47_c1 lab=vss}
T {Cs unit} 1270 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CSP13 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 1570 0 1550 {lab=vsp}
C {lab_pin.sym} 0 1550 0 0 {name=l48_c0 lab=vsp}
N 0 1630 0 1650 {lab=vss}
C {lab_pin.sym} 0 1650 0 0 {name=l48_c1 lab=vss}
T {Cs unit} -30 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1600 0 0 {name=CSP14 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 1570 260 1550 {lab=vsp}
C {lab_pin.sym} 260 1550 0 0 {name=l49_c0 lab=vsp}
N 260 1630 260 1650 {lab=vss}
C {lab_pin.sym} 260 1650 0 0 {name=l49_c1 lab=vss}
T {Cs unit} 230 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=CSP15 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 1570 520 1550 {lab=vsp}
C {lab_pin.sym} 520 1550 0 0 {name=l50_c0 lab=vsp}
N 520 1630 520 1650 {lab=vss}
C {lab_pin.sym} 520 1650 0 0 {name=l50_c1 lab=vss}
T {Cs unit} 490 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1600 0 0 {name=CSP16 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 1570 780 1550 {lab=vsp}
C {lab_pin.sym} 780 1550 0 0 {name=l51_c0 lab=vsp}
N 780 1630 780 1650 {lab=vss}
C {lab_pin.sym} 780 1650 0 0 {name=l51_c1 lab=vss}
T {Cs unit} 750 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1600 0 0 {name=CSP17 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 1570 1040 1550 {lab=vsp}
C {lab_pin.sym} 1040 1550 0 0 {name=l52_c0 lab=vsp}
N 1040 1630 1040 1650 {lab=vss}
C {lab_pin.sym} 1040 1650 0 0 {name=l52_c1 lab=vss}
T {Cs unit} 1010 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1600 0 0 {name=CSP18 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 1570 1300 1550 {lab=vsp}
C {lab_pin.sym} 1300 1550 0 0 {name=l53_c0 lab=vsp}
N 1300 1630 1300 1650 {lab=vss}
C {lab_pin.sym} 1300 1650 0 0 {name=l53_c1 lab=vss}
T {Cs unit} 1270 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CSP19 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 1770 0 1750 {lab=vsp}
C {lab_pin.sym} 0 1750 0 0 {name=l54_c0 lab=vsp}
N 0 1830 0 1850 {lab=vss}
C {lab_pin.sym} 0 1850 0 0 {name=l54_c1 lab=vss}
T {Cs unit} -30 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1800 0 0 {name=CSP20 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 1770 260 1750 {lab=vsp}
C {lab_pin.sym} 260 1750 0 0 {name=l55_c0 lab=vsp}
N 260 1830 260 1850 {lab=vss}
C {lab_pin.sym} 260 1850 0 0 {name=l55_c1 lab=vss}
T {Cs unit} 230 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1800 0 0 {name=CSP21 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 1770 520 1750 {lab=vsp}
C {lab_pin.sym} 520 1750 0 0 {name=l56_c0 lab=vsp}
N 520 1830 520 1850 {lab=vss}
C {lab_pin.sym} 520 1850 0 0 {name=l56_c1 lab=vss}
T {Cs unit} 490 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1800 0 0 {name=CSP22 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 1770 780 1750 {lab=vsp}
C {lab_pin.sym} 780 1750 0 0 {name=l57_c0 lab=vsp}
N 780 1830 780 1850 {lab=vss}
C {lab_pin.sym} 780 1850 0 0 {name=l57_c1 lab=vss}
T {Cs unit} 750 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1800 0 0 {name=CSP23 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 1770 1040 1750 {lab=vsp}
C {lab_pin.sym} 1040 1750 0 0 {name=l58_c0 lab=vsp}
N 1040 1830 1040 1850 {lab=vss}
C {lab_pin.sym} 1040 1850 0 0 {name=l58_c1 lab=vss}
T {Cs unit} 1010 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1800 0 0 {name=CSP24 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 1770 1300 1750 {lab=vsp}
C {lab_pin.sym} 1300 1750 0 0 {name=l59_c0 lab=vsp}
N 1300 1830 1300 1850 {lab=vss}
C {lab_pin.sym} 1300 1850 0 0 {name=l59_c1 lab=vss}
T {Cs unit} 1270 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=CSP25 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 1970 0 1950 {lab=vsp}
C {lab_pin.sym} 0 1950 0 0 {name=l60_c0 lab=vsp}
N 0 2030 0 2050 {lab=vss}
C {lab_pin.sym} 0 2050 0 0 {name=l60_c1 lab=vss}
T {Cs unit} -30 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2000 0 0 {name=CSP26 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 1970 260 1950 {lab=vsp}
C {lab_pin.sym} 260 1950 0 0 {name=l61_c0 lab=vsp}
N 260 2030 260 2050 {lab=vss}
C {lab_pin.sym} 260 2050 0 0 {name=l61_c1 lab=vss}
T {Cs unit} 230 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2000 0 0 {name=CSP27 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 1970 520 1950 {lab=vsp}
C {lab_pin.sym} 520 1950 0 0 {name=l62_c0 lab=vsp}
N 520 2030 520 2050 {lab=vss}
C {lab_pin.sym} 520 2050 0 0 {name=l62_c1 lab=vss}
T {Cs unit} 490 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2000 0 0 {name=CSP28 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 1970 780 1950 {lab=vsp}
C {lab_pin.sym} 780 1950 0 0 {name=l63_c0 lab=vsp}
N 780 2030 780 2050 {lab=vss}
C {lab_pin.sym} 780 2050 0 0 {name=l63_c1 lab=vss}
T {Cs unit} 750 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2000 0 0 {name=CSP29 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 1970 1040 1950 {lab=vsp}
C {lab_pin.sym} 1040 1950 0 0 {name=l64_c0 lab=vsp}
N 1040 2030 1040 2050 {lab=vss}
C {lab_pin.sym} 1040 2050 0 0 {name=l64_c1 lab=vss}
T {Cs unit} 1010 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2000 0 0 {name=CSP30 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 1970 1300 1950 {lab=vsp}
C {lab_pin.sym} 1300 1950 0 0 {name=l65_c0 lab=vsp}
N 1300 2030 1300 2050 {lab=vss}
C {lab_pin.sym} 1300 2050 0 0 {name=l65_c1 lab=vss}
T {Cs unit} 1270 2045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CSP31 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 2170 0 2150 {lab=vsp}
C {lab_pin.sym} 0 2150 0 0 {name=l66_c0 lab=vsp}
N 0 2230 0 2250 {lab=vss}
C {lab_pin.sym} 0 2250 0 0 {name=l66_c1 lab=vss}
T {Cs unit} -30 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2200 0 0 {name=CSP32 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 2170 260 2150 {lab=vsp}
C {lab_pin.sym} 260 2150 0 0 {name=l67_c0 lab=vsp}
N 260 2230 260 2250 {lab=vss}
C {lab_pin.sym} 260 2250 0 0 {name=l67_c1 lab=vss}
T {Cs unit} 230 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2200 0 0 {name=CSP33 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 2170 520 2150 {lab=vsp}
C {lab_pin.sym} 520 2150 0 0 {name=l68_c0 lab=vsp}
N 520 2230 520 2250 {lab=vss}
C {lab_pin.sym} 520 2250 0 0 {name=l68_c1 lab=vss}
T {Cs unit} 490 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2200 0 0 {name=CSP34 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 2170 780 2150 {lab=vsp}
C {lab_pin.sym} 780 2150 0 0 {name=l69_c0 lab=vsp}
N 780 2230 780 2250 {lab=vss}
C {lab_pin.sym} 780 2250 0 0 {name=l69_c1 lab=vss}
T {Cs unit} 750 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2200 0 0 {name=CSP35 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 2170 1040 2150 {lab=vsp}
C {lab_pin.sym} 1040 2150 0 0 {name=l70_c0 lab=vsp}
N 1040 2230 1040 2250 {lab=vss}
C {lab_pin.sym} 1040 2250 0 0 {name=l70_c1 lab=vss}
T {Cs unit} 1010 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2200 0 0 {name=CSP36 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 2170 1300 2150 {lab=vsp}
C {lab_pin.sym} 1300 2150 0 0 {name=l71_c0 lab=vsp}
N 1300 2230 1300 2250 {lab=vss}
C {lab_pin.sym} 1300 2250 0 0 {name=l71_c1 lab=vss}
T {Cs unit} 1270 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CSP37 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 2370 0 2350 {lab=vsp}
C {lab_pin.sym} 0 2350 0 0 {name=l72_c0 lab=vsp}
N 0 2430 0 2450 {lab=vss}
C {lab_pin.sym} 0 2450 0 0 {name=l72_c1 lab=vss}
T {Cs unit} -30 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2400 0 0 {name=CSP38 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 2370 260 2350 {lab=vsp}
C {lab_pin.sym} 260 2350 0 0 {name=l73_c0 lab=vsp}
N 260 2430 260 2450 {lab=vss}
C {lab_pin.sym} 260 2450 0 0 {name=l73_c1 lab=vss}
T {Cs unit} 230 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2400 0 0 {name=CSP39 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 2370 520 2350 {lab=vsp}
C {lab_pin.sym} 520 2350 0 0 {name=l74_c0 lab=vsp}
N 520 2430 520 2450 {lab=vss}
C {lab_pin.sym} 520 2450 0 0 {name=l74_c1 lab=vss}
T {Cs unit} 490 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=CSP40 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 2370 780 2350 {lab=vsp}
C {lab_pin.sym} 780 2350 0 0 {name=l75_c0 lab=vsp}
N 780 2430 780 2450 {lab=vss}
C {lab_pin.sym} 780 2450 0 0 {name=l75_c1 lab=vss}
T {Cs unit} 750 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2400 0 0 {name=CSN1 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 2370 1040 2350 {lab=vsn}
C {lab_pin.sym} 1040 2350 0 0 {name=l76_c0 lab=vsn}
N 1040 2430 1040 2450 {lab=vss}
C {lab_pin.sym} 1040 2450 0 0 {name=l76_c1 lab=vss}
T {Cs unit, matched to the p side} 1010 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2400 0 0 {name=CSN2 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 2370 1300 2350 {lab=vsn}
C {lab_pin.sym} 1300 2350 0 0 {name=l77_c0 lab=vsn}
N 1300 2430 1300 2450 {lab=vss}
C {lab_pin.sym} 1300 2450 0 0 {name=l77_c1 lab=vss}
T {Cs unit} 1270 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CSN3 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 2570 0 2550 {lab=vsn}
C {lab_pin.sym} 0 2550 0 0 {name=l78_c0 lab=vsn}
N 0 2630 0 2650 {lab=vss}
C {lab_pin.sym} 0 2650 0 0 {name=l78_c1 lab=vss}
T {Cs unit} -30 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2600 0 0 {name=CSN4 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 2570 260 2550 {lab=vsn}
C {lab_pin.sym} 260 2550 0 0 {name=l79_c0 lab=vsn}
N 260 2630 260 2650 {lab=vss}
C {lab_pin.sym} 260 2650 0 0 {name=l79_c1 lab=vss}
T {Cs unit} 230 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2600 0 0 {name=CSN5 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 2570 520 2550 {lab=vsn}
C {lab_pin.sym} 520 2550 0 0 {name=l80_c0 lab=vsn}
N 520 2630 520 2650 {lab=vss}
C {lab_pin.sym} 520 2650 0 0 {name=l80_c1 lab=vss}
T {Cs unit} 490 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2600 0 0 {name=CSN6 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 2570 780 2550 {lab=vsn}
C {lab_pin.sym} 780 2550 0 0 {name=l81_c0 lab=vsn}
N 780 2630 780 2650 {lab=vss}
C {lab_pin.sym} 780 2650 0 0 {name=l81_c1 lab=vss}
T {Cs unit} 750 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2600 0 0 {name=CSN7 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 2570 1040 2550 {lab=vsn}
C {lab_pin.sym} 1040 2550 0 0 {name=l82_c0 lab=vsn}
N 1040 2630 1040 2650 {lab=vss}
C {lab_pin.sym} 1040 2650 0 0 {name=l82_c1 lab=vss}
T {Cs unit} 1010 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2600 0 0 {name=CSN8 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 2570 1300 2550 {lab=vsn}
C {lab_pin.sym} 1300 2550 0 0 {name=l83_c0 lab=vsn}
N 1300 2630 1300 2650 {lab=vss}
C {lab_pin.sym} 1300 2650 0 0 {name=l83_c1 lab=vss}
T {Cs unit} 1270 2645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CSN9 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 2770 0 2750 {lab=vsn}
C {lab_pin.sym} 0 2750 0 0 {name=l84_c0 lab=vsn}
N 0 2830 0 2850 {lab=vss}
C {lab_pin.sym} 0 2850 0 0 {name=l84_c1 lab=vss}
T {Cs unit} -30 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2800 0 0 {name=CSN10 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 2770 260 2750 {lab=vsn}
C {lab_pin.sym} 260 2750 0 0 {name=l85_c0 lab=vsn}
N 260 2830 260 2850 {lab=vss}
C {lab_pin.sym} 260 2850 0 0 {name=l85_c1 lab=vss}
T {Cs unit} 230 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2800 0 0 {name=CSN11 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 2770 520 2750 {lab=vsn}
C {lab_pin.sym} 520 2750 0 0 {name=l86_c0 lab=vsn}
N 520 2830 520 2850 {lab=vss}
C {lab_pin.sym} 520 2850 0 0 {name=l86_c1 lab=vss}
T {Cs unit} 490 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2800 0 0 {name=CSN12 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 2770 780 2750 {lab=vsn}
C {lab_pin.sym} 780 2750 0 0 {name=l87_c0 lab=vsn}
N 780 2830 780 2850 {lab=vss}
C {lab_pin.sym} 780 2850 0 0 {name=l87_c1 lab=vss}
T {Cs unit} 750 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2800 0 0 {name=CSN13 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 2770 1040 2750 {lab=vsn}
C {lab_pin.sym} 1040 2750 0 0 {name=l88_c0 lab=vsn}
N 1040 2830 1040 2850 {lab=vss}
C {lab_pin.sym} 1040 2850 0 0 {name=l88_c1 lab=vss}
T {Cs unit} 1010 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2800 0 0 {name=CSN14 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 2770 1300 2750 {lab=vsn}
C {lab_pin.sym} 1300 2750 0 0 {name=l89_c0 lab=vsn}
N 1300 2830 1300 2850 {lab=vss}
C {lab_pin.sym} 1300 2850 0 0 {name=l89_c1 lab=vss}
T {Cs unit} 1270 2845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CSN15 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 2970 0 2950 {lab=vsn}
C {lab_pin.sym} 0 2950 0 0 {name=l90_c0 lab=vsn}
N 0 3030 0 3050 {lab=vss}
C {lab_pin.sym} 0 3050 0 0 {name=l90_c1 lab=vss}
T {Cs unit} -30 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3000 0 0 {name=CSN16 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 2970 260 2950 {lab=vsn}
C {lab_pin.sym} 260 2950 0 0 {name=l91_c0 lab=vsn}
N 260 3030 260 3050 {lab=vss}
C {lab_pin.sym} 260 3050 0 0 {name=l91_c1 lab=vss}
T {Cs unit} 230 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3000 0 0 {name=CSN17 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 2970 520 2950 {lab=vsn}
C {lab_pin.sym} 520 2950 0 0 {name=l92_c0 lab=vsn}
N 520 3030 520 3050 {lab=vss}
C {lab_pin.sym} 520 3050 0 0 {name=l92_c1 lab=vss}
T {Cs unit} 490 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3000 0 0 {name=CSN18 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 2970 780 2950 {lab=vsn}
C {lab_pin.sym} 780 2950 0 0 {name=l93_c0 lab=vsn}
N 780 3030 780 3050 {lab=vss}
C {lab_pin.sym} 780 3050 0 0 {name=l93_c1 lab=vss}
T {Cs unit} 750 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3000 0 0 {name=CSN19 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 2970 1040 2950 {lab=vsn}
C {lab_pin.sym} 1040 2950 0 0 {name=l94_c0 lab=vsn}
N 1040 3030 1040 3050 {lab=vss}
C {lab_pin.sym} 1040 3050 0 0 {name=l94_c1 lab=vss}
T {Cs unit} 1010 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3000 0 0 {name=CSN20 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 2970 1300 2950 {lab=vsn}
C {lab_pin.sym} 1300 2950 0 0 {name=l95_c0 lab=vsn}
N 1300 3030 1300 3050 {lab=vss}
C {lab_pin.sym} 1300 3050 0 0 {name=l95_c1 lab=vss}
T {Cs unit} 1270 3045 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3200 0 0 {name=CSN21 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 3170 0 3150 {lab=vsn}
C {lab_pin.sym} 0 3150 0 0 {name=l96_c0 lab=vsn}
N 0 3230 0 3250 {lab=vss}
C {lab_pin.sym} 0 3250 0 0 {name=l96_c1 lab=vss}
T {Cs unit} -30 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3200 0 0 {name=CSN22 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 3170 260 3150 {lab=vsn}
C {lab_pin.sym} 260 3150 0 0 {name=l97_c0 lab=vsn}
N 260 3230 260 3250 {lab=vss}
C {lab_pin.sym} 260 3250 0 0 {name=l97_c1 lab=vss}
T {Cs unit} 230 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3200 0 0 {name=CSN23 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 3170 520 3150 {lab=vsn}
C {lab_pin.sym} 520 3150 0 0 {name=l98_c0 lab=vsn}
N 520 3230 520 3250 {lab=vss}
C {lab_pin.sym} 520 3250 0 0 {name=l98_c1 lab=vss}
T {Cs unit} 490 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3200 0 0 {name=CSN24 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 3170 780 3150 {lab=vsn}
C {lab_pin.sym} 780 3150 0 0 {name=l99_c0 lab=vsn}
N 780 3230 780 3250 {lab=vss}
C {lab_pin.sym} 780 3250 0 0 {name=l99_c1 lab=vss}
T {Cs unit} 750 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3200 0 0 {name=CSN25 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 3170 1040 3150 {lab=vsn}
C {lab_pin.sym} 1040 3150 0 0 {name=l100_c0 lab=vsn}
N 1040 3230 1040 3250 {lab=vss}
C {lab_pin.sym} 1040 3250 0 0 {name=l100_c1 lab=vss}
T {Cs unit} 1010 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3200 0 0 {name=CSN26 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 3170 1300 3150 {lab=vsn}
C {lab_pin.sym} 1300 3150 0 0 {name=l101_c0 lab=vsn}
N 1300 3230 1300 3250 {lab=vss}
C {lab_pin.sym} 1300 3250 0 0 {name=l101_c1 lab=vss}
T {Cs unit} 1270 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3400 0 0 {name=CSN27 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 3370 0 3350 {lab=vsn}
C {lab_pin.sym} 0 3350 0 0 {name=l102_c0 lab=vsn}
N 0 3430 0 3450 {lab=vss}
C {lab_pin.sym} 0 3450 0 0 {name=l102_c1 lab=vss}
T {Cs unit} -30 3445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3400 0 0 {name=CSN28 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 3370 260 3350 {lab=vsn}
C {lab_pin.sym} 260 3350 0 0 {name=l103_c0 lab=vsn}
N 260 3430 260 3450 {lab=vss}
C {lab_pin.sym} 260 3450 0 0 {name=l103_c1 lab=vss}
T {Cs unit} 230 3445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3400 0 0 {name=CSN29 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 3370 520 3350 {lab=vsn}
C {lab_pin.sym} 520 3350 0 0 {name=l104_c0 lab=vsn}
N 520 3430 520 3450 {lab=vss}
C {lab_pin.sym} 520 3450 0 0 {name=l104_c1 lab=vss}
T {Cs unit} 490 3445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3400 0 0 {name=CSN30 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 3370 780 3350 {lab=vsn}
C {lab_pin.sym} 780 3350 0 0 {name=l105_c0 lab=vsn}
N 780 3430 780 3450 {lab=vss}
C {lab_pin.sym} 780 3450 0 0 {name=l105_c1 lab=vss}
T {Cs unit} 750 3445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3400 0 0 {name=CSN31 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 3370 1040 3350 {lab=vsn}
C {lab_pin.sym} 1040 3350 0 0 {name=l106_c0 lab=vsn}
N 1040 3430 1040 3450 {lab=vss}
C {lab_pin.sym} 1040 3450 0 0 {name=l106_c1 lab=vss}
T {Cs unit} 1010 3445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3400 0 0 {name=CSN32 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 3370 1300 3350 {lab=vsn}
C {lab_pin.sym} 1300 3350 0 0 {name=l107_c0 lab=vsn}
N 1300 3430 1300 3450 {lab=vss}
C {lab_pin.sym} 1300 3450 0 0 {name=l107_c1 lab=vss}
T {Cs unit} 1270 3445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=CSN33 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 3570 0 3550 {lab=vsn}
C {lab_pin.sym} 0 3550 0 0 {name=l108_c0 lab=vsn}
N 0 3630 0 3650 {lab=vss}
C {lab_pin.sym} 0 3650 0 0 {name=l108_c1 lab=vss}
T {Cs unit} -30 3645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3600 0 0 {name=CSN34 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 3570 260 3550 {lab=vsn}
C {lab_pin.sym} 260 3550 0 0 {name=l109_c0 lab=vsn}
N 260 3630 260 3650 {lab=vss}
C {lab_pin.sym} 260 3650 0 0 {name=l109_c1 lab=vss}
T {Cs unit} 230 3645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3600 0 0 {name=CSN35 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 520 3570 520 3550 {lab=vsn}
C {lab_pin.sym} 520 3550 0 0 {name=l110_c0 lab=vsn}
N 520 3630 520 3650 {lab=vss}
C {lab_pin.sym} 520 3650 0 0 {name=l110_c1 lab=vss}
T {Cs unit} 490 3645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3600 0 0 {name=CSN36 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 780 3570 780 3550 {lab=vsn}
C {lab_pin.sym} 780 3550 0 0 {name=l111_c0 lab=vsn}
N 780 3630 780 3650 {lab=vss}
C {lab_pin.sym} 780 3650 0 0 {name=l111_c1 lab=vss}
T {Cs unit} 750 3645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3600 0 0 {name=CSN37 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1040 3570 1040 3550 {lab=vsn}
C {lab_pin.sym} 1040 3550 0 0 {name=l112_c0 lab=vsn}
N 1040 3630 1040 3650 {lab=vss}
C {lab_pin.sym} 1040 3650 0 0 {name=l112_c1 lab=vss}
T {Cs unit} 1010 3645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3600 0 0 {name=CSN38 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 1300 3570 1300 3550 {lab=vsn}
C {lab_pin.sym} 1300 3550 0 0 {name=l113_c0 lab=vsn}
N 1300 3630 1300 3650 {lab=vss}
C {lab_pin.sym} 1300 3650 0 0 {name=l113_c1 lab=vss}
T {Cs unit} 1270 3645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3800 0 0 {name=CSN39 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 0 3770 0 3750 {lab=vsn}
C {lab_pin.sym} 0 3750 0 0 {name=l114_c0 lab=vsn}
N 0 3830 0 3850 {lab=vss}
C {lab_pin.sym} 0 3850 0 0 {name=l114_c1 lab=vss}
T {Cs unit} -30 3845 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3800 0 0 {name=CSN40 MF=1 W=25 L=25 model=cap_mim_m3_1 spiceprefix=X}
N 260 3770 260 3750 {lab=vsn}
C {lab_pin.sym} 260 3750 0 0 {name=l115_c0 lab=vsn}
N 260 3830 260 3850 {lab=vss}
C {lab_pin.sym} 260 3850 0 0 {name=l115_c1 lab=vss}
T {Cs unit} 230 3845 0 0 0.15 0.15 {}
