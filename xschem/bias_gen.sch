v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 W=20 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=VP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {core mirror diode: lvt, 100 nA/sq, L=4 for gain} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M4 W=20 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=VN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VP}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {core mirror: matches M3} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=VN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=VN}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {unit diode: 100 nA/sq, weak inversion} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M2a W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=VP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=VN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {ratio-8 device, copy 1 of 8} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M2b W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=VP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=VN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VSS}
T {ratio-8 device, copy 2 of 8} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M2c W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 lab=VP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=VN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {ratio-8 device, copy 3 of 8} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M2d W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 lab=VP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=VN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VSS}
T {ratio-8 device, copy 4 of 8} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M2e W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l29 lab=VP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=VN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 lab=VSS}
T {ratio-8 device, copy 5 of 8} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2f W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l33 lab=VP}
C {devices/lab_pin.sym} 340 0 0 0 {name=l34 lab=VN}
C {devices/lab_pin.sym} 380 30 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l36 lab=VSS}
T {ratio-8 device, copy 6 of 8} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M2g W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l37 lab=VP}
C {devices/lab_pin.sym} 340 200 0 0 {name=l38 lab=VN}
C {devices/lab_pin.sym} 380 230 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 380 200 0 0 {name=l40 lab=VSS}
T {ratio-8 device, copy 7 of 8} 400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=M2h W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 0 {name=l41 lab=VP}
C {devices/lab_pin.sym} 340 400 0 0 {name=l42 lab=VN}
C {devices/lab_pin.sym} 380 430 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l44 lab=VSS}
T {ratio-8 device, copy 8 of 8} 400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 0 0 0 {name=R1 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 720 30 0 0 {name=l46 lab=RB1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l47 lab=VSS}
T {core resistor unit, 10 kOhm} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 200 0 0 {name=R2 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l48 lab=RB1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l49 lab=RB2}
C {devices/lab_pin.sym} 700 200 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 400 0 0 {name=R3 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l51 lab=RB2}
C {devices/lab_pin.sym} 720 430 0 0 {name=l52 lab=RB3}
C {devices/lab_pin.sym} 700 400 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 600 0 0 {name=R4 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l54 lab=RB3}
C {devices/lab_pin.sym} 720 630 0 0 {name=l55 lab=RB4}
C {devices/lab_pin.sym} 700 600 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 800 0 0 {name=R5 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l57 lab=RB4}
C {devices/lab_pin.sym} 720 830 0 0 {name=l58 lab=RB5}
C {devices/lab_pin.sym} 700 800 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 1000 0 0 {name=R6 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 970 0 0 {name=l60 lab=RB5}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l61 lab=RB6}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 1200 0 0 {name=R7 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l63 lab=RB6}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l64 lab=RB7}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 1400 0 0 {name=R8 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l66 lab=RB7}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l67 lab=RB8}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 0 0 0 {name=R9 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l69 lab=RB8}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l70 lab=RB9}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 200 0 0 {name=R10 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l72 lab=RB9}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l73 lab=RB10}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 400 0 0 {name=R11 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l75 lab=RB10}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l76 lab=RB11}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 600 0 0 {name=R12 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l78 lab=RB11}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l79 lab=RB12}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 800 0 0 {name=R13 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l81 lab=RB12}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l82 lab=RB13}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 1000 0 0 {name=R14 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l84 lab=RB13}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l85 lab=RB14}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 1200 0 0 {name=R15 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l87 lab=RB14}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l88 lab=RB15}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 1400 0 0 {name=R16 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l90 lab=RB15}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M5a W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l93 lab=PU1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l94 lab=BIAS_ENB}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l96 lab=VDD}
T {weak sense pull-up, 1 of 4: W=0.42 at L=20 fails the ss model bin} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=M5b W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l97 lab=PU2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l98 lab=BIAS_ENB}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l99 lab=PU1}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l100 lab=VDD}
T {weak sense pull-up, 2 of 4} 1480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=M5c W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l101 lab=PU3}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l102 lab=BIAS_ENB}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l103 lab=PU2}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l104 lab=VDD}
T {weak sense pull-up, 3 of 4} 1480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=M5d W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l105 lab=SENSE}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l106 lab=BIAS_ENB}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l107 lab=PU3}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l108 lab=VDD}
T {weak sense pull-up, 4 of 4: about 0.15 uA while running} 1480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=M6 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l109 lab=SENSE}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l110 lab=VN}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l112 lab=VSS}
T {sense: unit copy outpulls M5 once VN is up} 1480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l113 lab=SENSE}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l114 lab=BIAS_ENB}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l116 lab=VSS}
T {holds sense low in power-down} 1480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l117 lab=VP}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l118 lab=SENSE}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l119 lab=INJ}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l120 lab=VSS}
T {injector: pulls VP down while the core is dead} 1480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l121 lab=INJ}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l122 lab=BIAS_EN}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l124 lab=VSS}
T {series enable: no injector path in power-down} 1480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l125 lab=VP}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l126 lab=BIAS_EN}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l128 lab=VDD}
T {clamps VP to VDD in power-down} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l129 lab=VN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l130 lab=BIAS_ENB}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l132 lab=VSS}
T {clamps VN to VSS in power-down} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M20 W=10 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l133 lab=IB_OTA1}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l134 lab=VN}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l136 lab=VSS}
T {1 uA sink: two units; no cascode, the user pin can sit near 0.45 V} 2200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=M21 W=10 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l137 lab=IB_OTA2}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l138 lab=VN}
C {devices/lab_pin.sym} 2180 230 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l140 lab=VSS}
T {1 uA sink: two units; no cascode, the user pin can sit near 0.45 V} 2200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 400 0 0 {name=M22 W=10 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 370 0 0 {name=l141 lab=IB_DACREF}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l142 lab=VN}
C {devices/lab_pin.sym} 2180 430 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l144 lab=VSS}
T {1 uA sink: two units; no cascode, the user pin can sit near 0.45 V} 2200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 600 0 0 {name=M23 W=10 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 570 0 0 {name=l145 lab=IB_CMPH}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l146 lab=VN}
C {devices/lab_pin.sym} 2180 630 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l148 lab=VSS}
T {1 uA sink: two units; no cascode, the user pin can sit near 0.45 V} 2200 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 800 0 0 {name=M24 W=10 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 770 0 0 {name=l149 lab=IB_CMPL}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l150 lab=VN}
C {devices/lab_pin.sym} 2180 830 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l152 lab=VSS}
T {1 uA sink: two units; no cascode, the user pin can sit near 0.45 V} 2200 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 0 0 0 {name=CVP m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l153 lab=VP}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 2520 200 0 0 {name=CVN m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l155 lab=VN}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 2520 400 0 0 {name=CTAIL m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l157 lab=TAIL}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 2520 600 0 0 {name=CSENSE m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l159 lab=SENSE}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 2520 800 0 0 {name=CO1 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l161 lab=IB_OTA1}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l162 lab=VSS}
T {route to the user cell} 2560 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 1000 0 0 {name=CO2 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l163 lab=IB_OTA2}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l164 lab=VSS}
T {route to the user cell} 2560 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 1200 0 0 {name=CO3 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l165 lab=IB_DACREF}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l166 lab=VSS}
T {route to the user cell} 2560 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 1400 0 0 {name=CO4 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 2520 1370 0 0 {name=l167 lab=IB_CMPH}
C {devices/lab_pin.sym} 2520 1430 0 0 {name=l168 lab=VSS}
T {route to the user cell} 2560 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2880 0 0 0 {name=CO5 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l169 lab=IB_CMPL}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l170 lab=VSS}
T {route to the user cell} 2920 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=BIAS_EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=BIAS_ENB}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IB_OTA1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=IB_OTA2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=IB_DACREF}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=IB_CMPH}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=IB_CMPL}
