v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=SP1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=YP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GP1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=IP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {Ip to SUMP at code -1: lvt, 0.9 V of gate drive at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=SP5 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=SUMP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=YP}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {always on: gives the direct path the same two switches as the dump path, so overlap splits evenly} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=SP2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=XP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=GP2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=IP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {Ip on to the H pair} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=SP3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=SUMN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=GP3}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=XP}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VDD}
T {Ip to SUMN at code +1} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=SP4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=DUMP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=GP4}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=XP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {Ip to DUMP at code 0} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=SN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l21 lab=YN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l22 lab=GN1}
C {devices/lab_pin.sym} 380 30 0 0 {name=l23 lab=IN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l24 lab=VSS}
T {In from SUMN at code -1: minimum size, least channel charge} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=SN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l25 lab=SUMN}
C {devices/lab_pin.sym} 340 200 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 380 230 0 0 {name=l27 lab=YN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l28 lab=VSS}
T {always on: balances the path with the dump path} 400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=SN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 0 {name=l29 lab=XN}
C {devices/lab_pin.sym} 340 400 0 0 {name=l30 lab=GN2}
C {devices/lab_pin.sym} 380 430 0 0 {name=l31 lab=IN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l32 lab=VSS}
T {In on to the H pair} 400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=SN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l33 lab=SUMP}
C {devices/lab_pin.sym} 340 600 0 0 {name=l34 lab=GN3}
C {devices/lab_pin.sym} 380 630 0 0 {name=l35 lab=XN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l36 lab=VSS}
T {In from SUMP at code +1} 400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=SN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 0 {name=l37 lab=DUMP}
C {devices/lab_pin.sym} 340 800 0 0 {name=l38 lab=GN4}
C {devices/lab_pin.sym} 380 830 0 0 {name=l39 lab=XN}
C {devices/lab_pin.sym} 380 800 0 0 {name=l40 lab=VSS}
T {In from DUMP at code 0} 400 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MDGP1P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l41 lab=GP1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l42 lab=LB}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l44 lab=VDD}
T {weak pull-up: PMOS switch turns off late} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MDGP1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l45 lab=GP1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=LB}
C {devices/lab_pin.sym} 740 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 0 {name=l48 lab=VSS}
T {strong pull-down: PMOS switch turns on early} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MDGP2P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l49 lab=GP2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l50 lab=L}
C {devices/lab_pin.sym} 740 370 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 740 400 0 0 {name=l52 lab=VDD}
T {weak pull-up: PMOS switch turns off late} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MDGP2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l53 lab=GP2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l54 lab=L}
C {devices/lab_pin.sym} 740 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 740 600 0 0 {name=l56 lab=VSS}
T {strong pull-down: PMOS switch turns on early} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MDGP3P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 0 {name=l57 lab=GP3}
C {devices/lab_pin.sym} 700 800 0 0 {name=l58 lab=H}
C {devices/lab_pin.sym} 740 770 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 740 800 0 0 {name=l60 lab=VDD}
T {weak pull-up: PMOS switch turns off late} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MDGP3N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l61 lab=GP3}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l62 lab=H}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l64 lab=VSS}
T {strong pull-down: PMOS switch turns on early} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MDGP4P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l65 lab=GP4}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l66 lab=HB}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l68 lab=VDD}
T {weak pull-up: PMOS switch turns off late} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MDGP4N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l69 lab=GP4}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l70 lab=HB}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l72 lab=VSS}
T {strong pull-down: PMOS switch turns on early} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MDGN1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l73 lab=GN1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l74 lab=L}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l76 lab=VDD}
T {strong pull-up: NMOS switch turns on early} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MDGN1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l77 lab=GN1}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l78 lab=L}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l80 lab=VSS}
T {weak pull-down: NMOS switch turns off late} 1120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 400 0 0 {name=MDGN2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l81 lab=GN2}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l82 lab=LB}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l84 lab=VDD}
T {strong pull-up: NMOS switch turns on early} 1120 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=MDGN2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l85 lab=GN2}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l86 lab=LB}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l88 lab=VSS}
T {weak pull-down: NMOS switch turns off late} 1120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=MDGN3P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l89 lab=GN3}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l90 lab=HB}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l92 lab=VDD}
T {strong pull-up: NMOS switch turns on early} 1120 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=MDGN3N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l93 lab=GN3}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l94 lab=HB}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l96 lab=VSS}
T {weak pull-down: NMOS switch turns off late} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=MDGN4P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l97 lab=GN4}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l98 lab=H}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l100 lab=VDD}
T {strong pull-up: NMOS switch turns on early} 1120 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1400 0 0 {name=MDGN4N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l101 lab=GN4}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l102 lab=H}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l104 lab=VSS}
T {weak pull-down: NMOS switch turns off late} 1120 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 0 0 0 {name=CGP1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l105 lab=GP1}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 1440 200 0 0 {name=CGP2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l107 lab=GP2}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 1440 400 0 0 {name=CGP3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l109 lab=GP3}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 1440 600 0 0 {name=CGP4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l111 lab=GP4}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 1440 800 0 0 {name=CGN1 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l113 lab=GN1}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 1440 1000 0 0 {name=CGN2 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l115 lab=GN2}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 1440 1200 0 0 {name=CGN3 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l117 lab=GN3}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 1440 1400 0 0 {name=CGN4 m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l119 lab=GN4}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 1800 0 0 0 {name=CXP m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l121 lab=XP}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 1800 200 0 0 {name=CXN m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l123 lab=XN}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 1800 400 0 0 {name=CYP m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l125 lab=YP}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 1800 600 0 0 {name=CYN m=1 value=2f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l127 lab=YN}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 1800 800 0 0 {name=CSUMP m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l129 lab=SUMP}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l130 lab=VSS}
T {route to the integrator} 1840 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1000 0 0 {name=CSUMN m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l131 lab=SUMN}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l132 lab=VSS}
T {route to the integrator} 1840 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1200 0 0 {name=CDUMP m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l133 lab=DUMP}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l134 lab=VSS}
T {route to the integrator} 1840 1240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=H}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=HB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=L}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=LB}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=IP}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=IN}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=SUMP}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=SUMN}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=DUMP}
