v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREF W=72 L=4 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=RDS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VGP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=RSR}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {reference: 3.6 units wide, L=4 for flicker; pfet_01v8 keeps VGP under the OTA tail at ff_hot} 40 40 0 0 0.2 0.2 {}
T {18 fingers of 4 um, common centroid with MP and MP2 in three rows} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MREFC W=36 L=1 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=REFD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=VCP}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=RDS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {reference cascode} 40 240 0 0 0.2 0.2 {}
T {18 fingers of 2 um, each under its MREF finger} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP W=20 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=PDS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=VGP}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=PSR}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {Ip unit: L=4 for flicker, 125 nA/sq keeps Vdsat about 0.1 V for the 0.72 V stack} 40 440 0 0 0.2 0.2 {}
T {5 fingers of 4 um in the MREF array} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPC W=10 L=1 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=IP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=VCP}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=PDS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VDD}
T {Ip cascode} 40 640 0 0 0.2 0.2 {}
T {5 fingers of 2 um, each under its MP finger} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP2 W=20 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=P2DS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=VGP}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=P2SR}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {feeds the NMOS reference, equal to Ip} 40 840 0 0 0.2 0.2 {}
T {5 fingers of 4 um in the MREF array} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MP2C W=10 L=1 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l21 lab=GN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=VCP}
C {devices/lab_pin.sym} 20 970 0 0 {name=l23 lab=P2DS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VDD}
T {cascode of the NMOS reference feed} 40 1040 0 0 0.2 0.2 {}
T {5 fingers of 2 um, each under its MP2 finger} 40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MDP1 W=20 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VDD}
T {dummy} 40 1240 0 0 0.2 0.2 {}
T {5 fingers of 4 um, ends and gaps of the MREF array} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MDP2 W=20 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 lab=VDD}
T {dummy} 40 1440 0 0 0.2 0.2 {}
T {5 fingers of 4 um, ends and gaps of the MREF array} 40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNREFC W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l33 lab=GN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l34 lab=VCN}
C {devices/lab_pin.sym} 380 30 0 0 {name=l35 lab=NRDS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l36 lab=VSS}
T {NMOS reference cascode, gate tied from its drain} 400 40 0 0 0.2 0.2 {}
T {2 fingers of 4 um, interleaved with MNC} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MNREF W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=l37 lab=NRDS}
C {devices/lab_pin.sym} 340 200 0 0 {name=l38 lab=GN}
C {devices/lab_pin.sym} 380 230 0 0 {name=l39 lab=NRSR}
C {devices/lab_pin.sym} 380 200 0 0 {name=l40 lab=VSS}
T {NMOS reference: 400 um2 at 1 sq for flicker, moderate inversion} 400 240 0 0 0.2 0.2 {}
T {2 fingers of 10 um, cross-coupled with MN} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MNC W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 370 0 0 {name=l41 lab=IN}
C {devices/lab_pin.sym} 340 400 0 0 {name=l42 lab=VCN}
C {devices/lab_pin.sym} 380 430 0 0 {name=l43 lab=NDS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l44 lab=VSS}
T {In cascode} 400 440 0 0 0.2 0.2 {}
T {2 fingers of 4 um, interleaved with MNREFC} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MN W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l45 lab=NDS}
C {devices/lab_pin.sym} 340 600 0 0 {name=l46 lab=GN}
C {devices/lab_pin.sym} 380 630 0 0 {name=l47 lab=NSR}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=VSS}
T {In unit, equal to its reference} 400 640 0 0 0.2 0.2 {}
T {2 fingers of 10 um, cross-coupled with MNREF} 400 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=MDN1 W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 340 800 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 380 830 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l52 lab=VSS}
T {dummy} 400 840 0 0 0.2 0.2 {}
T {2 fingers of 10 um, row above MNREF and MN} 400 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=MDN2 W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 970 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l56 lab=VSS}
T {dummy} 400 1040 0 0 0.2 0.2 {}
T {2 fingers of 10 um, row below MNREF and MN} 400 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=MCLG W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l57 lab=GN}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l58 lab=BIAS_ENB}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l60 lab=VSS}
T {clamps GN to VSS in power-down} 400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=RDR1 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 0 {name=l62 lab=DR1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l63 lab=VSS}
T {reference degeneration: 5 segments at 2.25 uA} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 200 0 0 {name=RDR2 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l64 lab=DR1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l65 lab=DR2}
C {devices/lab_pin.sym} 700 200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 400 0 0 {name=RDR3 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l67 lab=DR2}
C {devices/lab_pin.sym} 720 430 0 0 {name=l68 lab=DR3}
C {devices/lab_pin.sym} 700 400 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 600 0 0 {name=RDR4 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l70 lab=DR3}
C {devices/lab_pin.sym} 720 630 0 0 {name=l71 lab=DR4}
C {devices/lab_pin.sym} 700 600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 800 0 0 {name=RDR5 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l73 lab=DR4}
C {devices/lab_pin.sym} 720 830 0 0 {name=l74 lab=RSR}
C {devices/lab_pin.sym} 700 800 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 0 0 0 {name=RDP1 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l77 lab=DP1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l78 lab=VSS}
T {Ip degeneration: 18 segments at 0.625 uA} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 200 0 0 {name=RDP2 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l79 lab=DP1}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l80 lab=DP2}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 400 0 0 {name=RDP3 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l82 lab=DP2}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l83 lab=DP3}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 600 0 0 {name=RDP4 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l85 lab=DP3}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l86 lab=DP4}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 800 0 0 {name=RDP5 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l88 lab=DP4}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l89 lab=DP5}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1000 0 0 {name=RDP6 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l91 lab=DP5}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l92 lab=DP6}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1200 0 0 {name=RDP7 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l94 lab=DP6}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l95 lab=DP7}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1400 0 0 {name=RDP8 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l97 lab=DP7}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l98 lab=DP8}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=RDP9 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l100 lab=DP8}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l101 lab=DP9}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 200 0 0 {name=RDP10 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l103 lab=DP9}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l104 lab=DP10}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 400 0 0 {name=RDP11 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l106 lab=DP10}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l107 lab=DP11}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 600 0 0 {name=RDP12 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l109 lab=DP11}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l110 lab=DP12}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 800 0 0 {name=RDP13 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l112 lab=DP12}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l113 lab=DP13}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1000 0 0 {name=RDP14 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l115 lab=DP13}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l116 lab=DP14}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1200 0 0 {name=RDP15 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l118 lab=DP14}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l119 lab=DP15}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1400 0 0 {name=RDP16 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l121 lab=DP15}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l122 lab=DP16}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RDP17 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l124 lab=DP16}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l125 lab=DP17}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 200 0 0 {name=RDP18 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l127 lab=DP17}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l128 lab=PSR}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 0 0 0 {name=RDQ1 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l131 lab=DQ1}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l132 lab=VSS}
T {feed degeneration: 18 segments} 2200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 200 0 0 {name=RDQ2 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 170 0 0 {name=l133 lab=DQ1}
C {devices/lab_pin.sym} 2160 230 0 0 {name=l134 lab=DQ2}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 400 0 0 {name=RDQ3 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 370 0 0 {name=l136 lab=DQ2}
C {devices/lab_pin.sym} 2160 430 0 0 {name=l137 lab=DQ3}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 600 0 0 {name=RDQ4 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l139 lab=DQ3}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l140 lab=DQ4}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 800 0 0 {name=RDQ5 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 770 0 0 {name=l142 lab=DQ4}
C {devices/lab_pin.sym} 2160 830 0 0 {name=l143 lab=DQ5}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 1000 0 0 {name=RDQ6 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 970 0 0 {name=l145 lab=DQ5}
C {devices/lab_pin.sym} 2160 1030 0 0 {name=l146 lab=DQ6}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 1200 0 0 {name=RDQ7 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 1170 0 0 {name=l148 lab=DQ6}
C {devices/lab_pin.sym} 2160 1230 0 0 {name=l149 lab=DQ7}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 1400 0 0 {name=RDQ8 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 1370 0 0 {name=l151 lab=DQ7}
C {devices/lab_pin.sym} 2160 1430 0 0 {name=l152 lab=DQ8}
C {devices/lab_pin.sym} 2140 1400 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 0 0 0 {name=RDQ9 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l154 lab=DQ8}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l155 lab=DQ9}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 200 0 0 {name=RDQ10 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l157 lab=DQ9}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l158 lab=DQ10}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 400 0 0 {name=RDQ11 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l160 lab=DQ10}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l161 lab=DQ11}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 600 0 0 {name=RDQ12 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l163 lab=DQ11}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l164 lab=DQ12}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 800 0 0 {name=RDQ13 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l166 lab=DQ12}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l167 lab=DQ13}
C {devices/lab_pin.sym} 2500 800 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1000 0 0 {name=RDQ14 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l169 lab=DQ13}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l170 lab=DQ14}
C {devices/lab_pin.sym} 2500 1000 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1200 0 0 {name=RDQ15 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l172 lab=DQ14}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l173 lab=DQ15}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1400 0 0 {name=RDQ16 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 1370 0 0 {name=l175 lab=DQ15}
C {devices/lab_pin.sym} 2520 1430 0 0 {name=l176 lab=DQ16}
C {devices/lab_pin.sym} 2500 1400 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 0 0 0 {name=RDQ17 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l178 lab=DQ16}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l179 lab=DQ17}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2880 200 0 0 {name=RDQ18 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2880 170 0 0 {name=l181 lab=DQ17}
C {devices/lab_pin.sym} 2880 230 0 0 {name=l182 lab=P2SR}
C {devices/lab_pin.sym} 2860 200 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 0 0 0 {name=RDM1 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l184 lab=NRSR}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l185 lab=DM1}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l186 lab=VSS}
T {NMOS reference degeneration: 18 segments} 3280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 200 0 0 {name=RDM2 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 170 0 0 {name=l187 lab=DM1}
C {devices/lab_pin.sym} 3240 230 0 0 {name=l188 lab=DM2}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 400 0 0 {name=RDM3 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 370 0 0 {name=l190 lab=DM2}
C {devices/lab_pin.sym} 3240 430 0 0 {name=l191 lab=DM3}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 600 0 0 {name=RDM4 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 570 0 0 {name=l193 lab=DM3}
C {devices/lab_pin.sym} 3240 630 0 0 {name=l194 lab=DM4}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 800 0 0 {name=RDM5 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 770 0 0 {name=l196 lab=DM4}
C {devices/lab_pin.sym} 3240 830 0 0 {name=l197 lab=DM5}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 1000 0 0 {name=RDM6 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 970 0 0 {name=l199 lab=DM5}
C {devices/lab_pin.sym} 3240 1030 0 0 {name=l200 lab=DM6}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 1200 0 0 {name=RDM7 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 1170 0 0 {name=l202 lab=DM6}
C {devices/lab_pin.sym} 3240 1230 0 0 {name=l203 lab=DM7}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3240 1400 0 0 {name=RDM8 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 1370 0 0 {name=l205 lab=DM7}
C {devices/lab_pin.sym} 3240 1430 0 0 {name=l206 lab=DM8}
C {devices/lab_pin.sym} 3220 1400 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 0 0 0 {name=RDM9 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l208 lab=DM8}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l209 lab=DM9}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 200 0 0 {name=RDM10 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 170 0 0 {name=l211 lab=DM9}
C {devices/lab_pin.sym} 3600 230 0 0 {name=l212 lab=DM10}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 400 0 0 {name=RDM11 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 370 0 0 {name=l214 lab=DM10}
C {devices/lab_pin.sym} 3600 430 0 0 {name=l215 lab=DM11}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 600 0 0 {name=RDM12 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 570 0 0 {name=l217 lab=DM11}
C {devices/lab_pin.sym} 3600 630 0 0 {name=l218 lab=DM12}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 800 0 0 {name=RDM13 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 770 0 0 {name=l220 lab=DM12}
C {devices/lab_pin.sym} 3600 830 0 0 {name=l221 lab=DM13}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 1000 0 0 {name=RDM14 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 970 0 0 {name=l223 lab=DM13}
C {devices/lab_pin.sym} 3600 1030 0 0 {name=l224 lab=DM14}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 1200 0 0 {name=RDM15 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=l226 lab=DM14}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l227 lab=DM15}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 1400 0 0 {name=RDM16 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1370 0 0 {name=l229 lab=DM15}
C {devices/lab_pin.sym} 3600 1430 0 0 {name=l230 lab=DM16}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 0 0 0 {name=RDM17 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 -30 0 0 {name=l232 lab=DM16}
C {devices/lab_pin.sym} 3960 30 0 0 {name=l233 lab=DM17}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3960 200 0 0 {name=RDM18 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 170 0 0 {name=l235 lab=DM17}
C {devices/lab_pin.sym} 3960 230 0 0 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 3940 200 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 0 0 0 {name=RDN1 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 -30 0 0 {name=l238 lab=NSR}
C {devices/lab_pin.sym} 4320 30 0 0 {name=l239 lab=DN1}
C {devices/lab_pin.sym} 4300 0 0 0 {name=l240 lab=VSS}
T {In degeneration: 18 segments} 4360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 200 0 0 {name=RDN2 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 170 0 0 {name=l241 lab=DN1}
C {devices/lab_pin.sym} 4320 230 0 0 {name=l242 lab=DN2}
C {devices/lab_pin.sym} 4300 200 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 400 0 0 {name=RDN3 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 370 0 0 {name=l244 lab=DN2}
C {devices/lab_pin.sym} 4320 430 0 0 {name=l245 lab=DN3}
C {devices/lab_pin.sym} 4300 400 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 600 0 0 {name=RDN4 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 570 0 0 {name=l247 lab=DN3}
C {devices/lab_pin.sym} 4320 630 0 0 {name=l248 lab=DN4}
C {devices/lab_pin.sym} 4300 600 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 800 0 0 {name=RDN5 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 770 0 0 {name=l250 lab=DN4}
C {devices/lab_pin.sym} 4320 830 0 0 {name=l251 lab=DN5}
C {devices/lab_pin.sym} 4300 800 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 1000 0 0 {name=RDN6 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 970 0 0 {name=l253 lab=DN5}
C {devices/lab_pin.sym} 4320 1030 0 0 {name=l254 lab=DN6}
C {devices/lab_pin.sym} 4300 1000 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 1200 0 0 {name=RDN7 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 1170 0 0 {name=l256 lab=DN6}
C {devices/lab_pin.sym} 4320 1230 0 0 {name=l257 lab=DN7}
C {devices/lab_pin.sym} 4300 1200 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4320 1400 0 0 {name=RDN8 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 1370 0 0 {name=l259 lab=DN7}
C {devices/lab_pin.sym} 4320 1430 0 0 {name=l260 lab=DN8}
C {devices/lab_pin.sym} 4300 1400 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 0 0 0 {name=RDN9 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 -30 0 0 {name=l262 lab=DN8}
C {devices/lab_pin.sym} 4680 30 0 0 {name=l263 lab=DN9}
C {devices/lab_pin.sym} 4660 0 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 200 0 0 {name=RDN10 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 170 0 0 {name=l265 lab=DN9}
C {devices/lab_pin.sym} 4680 230 0 0 {name=l266 lab=DN10}
C {devices/lab_pin.sym} 4660 200 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 400 0 0 {name=RDN11 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 370 0 0 {name=l268 lab=DN10}
C {devices/lab_pin.sym} 4680 430 0 0 {name=l269 lab=DN11}
C {devices/lab_pin.sym} 4660 400 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 600 0 0 {name=RDN12 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 570 0 0 {name=l271 lab=DN11}
C {devices/lab_pin.sym} 4680 630 0 0 {name=l272 lab=DN12}
C {devices/lab_pin.sym} 4660 600 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 800 0 0 {name=RDN13 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 770 0 0 {name=l274 lab=DN12}
C {devices/lab_pin.sym} 4680 830 0 0 {name=l275 lab=DN13}
C {devices/lab_pin.sym} 4660 800 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 1000 0 0 {name=RDN14 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 970 0 0 {name=l277 lab=DN13}
C {devices/lab_pin.sym} 4680 1030 0 0 {name=l278 lab=DN14}
C {devices/lab_pin.sym} 4660 1000 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 1200 0 0 {name=RDN15 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 1170 0 0 {name=l280 lab=DN14}
C {devices/lab_pin.sym} 4680 1230 0 0 {name=l281 lab=DN15}
C {devices/lab_pin.sym} 4660 1200 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 4680 1400 0 0 {name=RDN16 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 1370 0 0 {name=l283 lab=DN15}
C {devices/lab_pin.sym} 4680 1430 0 0 {name=l284 lab=DN16}
C {devices/lab_pin.sym} 4660 1400 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 5040 0 0 0 {name=RDN17 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5040 -30 0 0 {name=l286 lab=DN16}
C {devices/lab_pin.sym} 5040 30 0 0 {name=l287 lab=DN17}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 5040 200 0 0 {name=RDN18 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5040 170 0 0 {name=l289 lab=DN17}
C {devices/lab_pin.sym} 5040 230 0 0 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 5020 200 0 0 {name=l291 lab=VSS}
C {devices/capa.sym} 5400 0 0 0 {name=CVGP m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l292 lab=VGP}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l293 lab=VSS}
C {devices/capa.sym} 5400 200 0 0 {name=CVCP m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 170 0 0 {name=l294 lab=VCP}
C {devices/lab_pin.sym} 5400 230 0 0 {name=l295 lab=VSS}
C {devices/capa.sym} 5400 400 0 0 {name=CVCN m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 370 0 0 {name=l296 lab=VCN}
C {devices/lab_pin.sym} 5400 430 0 0 {name=l297 lab=VSS}
C {devices/capa.sym} 5400 600 0 0 {name=CGN m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 570 0 0 {name=l298 lab=GN}
C {devices/lab_pin.sym} 5400 630 0 0 {name=l299 lab=VSS}
C {devices/capa.sym} 5400 800 0 0 {name=CREFD m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 770 0 0 {name=l300 lab=REFD}
C {devices/lab_pin.sym} 5400 830 0 0 {name=l301 lab=VSS}
C {devices/capa.sym} 5400 1000 0 0 {name=CIP m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 970 0 0 {name=l302 lab=IP}
C {devices/lab_pin.sym} 5400 1030 0 0 {name=l303 lab=VSS}
C {devices/capa.sym} 5400 1200 0 0 {name=CIN m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5400 1170 0 0 {name=l304 lab=IN}
C {devices/lab_pin.sym} 5400 1230 0 0 {name=l305 lab=VSS}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=BIAS_EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=BIAS_ENB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VGP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VCP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VCN}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=REFD}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=IP}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MDP3 W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l308 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l309 lab=VDD}
T {dummy: the eleventh finger of the MREF array's ends and gaps} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MDPC W=22 L=1 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l310 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l313 lab=VDD}
T {dummy: 11 fingers of 2 um, one under each dummy finger of the MREF array} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5760 0 0 0 {name=RDD1 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5760 -30 0 0 {name=l314 lab=VSS}
C {devices/lab_pin.sym} 5760 30 0 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 5740 0 0 0 {name=l316 lab=VSS}
T {dummy strip at the left end of the degeneration array} 5800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5760 200 0 0 {name=RDD2 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5760 170 0 0 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 5760 230 0 0 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 5740 200 0 0 {name=l319 lab=VSS}
T {dummy strip at the right end of the degeneration array} 5800 240 0 0 0.2 0.2 {}
