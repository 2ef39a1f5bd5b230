v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IBIAS diode: 250 nA/sq keeps Vdsat low at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MT W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {tail: half of IBIAS} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MBCL W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {clamps IBIAS to VDD in power-down} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MIA W=100 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=DA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=REFD}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=VDD}
T {input pair: W*L = 1000 um2 for flicker noise; well at VDD so no junction conducts in power-down} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MIB W=100 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=VGP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=VREF}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {input pair: lvt keeps the tail headroom at ss_cold} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MLA W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l21 lab=DA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 lab=DA}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 lab=LA}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {load diode, upper half: two L=20 in series, as L=20 is the longest model bin, for area and low gm against flicker} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MLB W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l25 lab=VGP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 lab=DA}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l27 lab=LB}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l28 lab=VSS}
T {load mirror, upper half, equal to the diode stack} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MFT W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l29 lab=FOOT}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 lab=VSS}
T {footer: with VGP clamped high MIB conducts backwards, so the load path must open} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MGCL W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l33 lab=VGP}
C {devices/lab_pin.sym} 340 0 0 0 {name=l34 lab=BIAS_EN}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l36 lab=VDD}
T {clamps VGP to VDD in power-down} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=CC1 W=67.0 L=67.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 360 230 0 0 {name=l38 lab=VGP}
T {dominant pole at VGP, 9 pF of the 20 pF} 400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 400 0 0 {name=CC2 W=75.0 L=75.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 360 370 0 0 {name=l39 lab=BIAS_ENB}
C {devices/lab_pin.sym} 360 430 0 0 {name=l40 lab=VGP}
T {11 pF on BIAS_ENB: its fall at enable kicks VGP most of the way to its running value, saving the slew} 400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=RBN1 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 0 {name=l42 lab=BN1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l43 lab=VSS}
T {36 segments: 0.3 V at half a unit} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 200 0 0 {name=RBN2 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l44 lab=BN1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l45 lab=BN2}
C {devices/lab_pin.sym} 700 200 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 400 0 0 {name=RBN3 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l47 lab=BN2}
C {devices/lab_pin.sym} 720 430 0 0 {name=l48 lab=BN3}
C {devices/lab_pin.sym} 700 400 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 600 0 0 {name=RBN4 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l50 lab=BN3}
C {devices/lab_pin.sym} 720 630 0 0 {name=l51 lab=BN4}
C {devices/lab_pin.sym} 700 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 800 0 0 {name=RBN5 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l53 lab=BN4}
C {devices/lab_pin.sym} 720 830 0 0 {name=l54 lab=BN5}
C {devices/lab_pin.sym} 700 800 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1000 0 0 {name=RBN6 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 970 0 0 {name=l56 lab=BN5}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l57 lab=BN6}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1200 0 0 {name=RBN7 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l59 lab=BN6}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l60 lab=BN7}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1400 0 0 {name=RBN8 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l62 lab=BN7}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l63 lab=BN8}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 0 0 0 {name=RBN9 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l65 lab=BN8}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l66 lab=BN9}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 200 0 0 {name=RBN10 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l68 lab=BN9}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l69 lab=BN10}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 400 0 0 {name=RBN11 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l71 lab=BN10}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l72 lab=BN11}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 600 0 0 {name=RBN12 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l74 lab=BN11}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l75 lab=BN12}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 800 0 0 {name=RBN13 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l77 lab=BN12}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l78 lab=BN13}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1000 0 0 {name=RBN14 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l80 lab=BN13}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l81 lab=BN14}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1200 0 0 {name=RBN15 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l83 lab=BN14}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l84 lab=BN15}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1400 0 0 {name=RBN16 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l86 lab=BN15}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l87 lab=BN16}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=RBN17 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l89 lab=BN16}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l90 lab=BN17}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 200 0 0 {name=RBN18 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l92 lab=BN17}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l93 lab=BN18}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 400 0 0 {name=RBN19 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l95 lab=BN18}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l96 lab=BN19}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 600 0 0 {name=RBN20 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l98 lab=BN19}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l99 lab=BN20}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 800 0 0 {name=RBN21 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l101 lab=BN20}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l102 lab=BN21}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1000 0 0 {name=RBN22 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l104 lab=BN21}
C {devices/lab_pin.sym} 1440 1030 0 0 {name=l105 lab=BN22}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1200 0 0 {name=RBN23 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1170 0 0 {name=l107 lab=BN22}
C {devices/lab_pin.sym} 1440 1230 0 0 {name=l108 lab=BN23}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1400 0 0 {name=RBN24 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1370 0 0 {name=l110 lab=BN23}
C {devices/lab_pin.sym} 1440 1430 0 0 {name=l111 lab=BN24}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RBN25 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l113 lab=BN24}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l114 lab=BN25}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 200 0 0 {name=RBN26 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l116 lab=BN25}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l117 lab=BN26}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 400 0 0 {name=RBN27 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l119 lab=BN26}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l120 lab=BN27}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 600 0 0 {name=RBN28 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l122 lab=BN27}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l123 lab=BN28}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 800 0 0 {name=RBN29 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l125 lab=BN28}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l126 lab=BN29}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1000 0 0 {name=RBN30 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l128 lab=BN29}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l129 lab=BN30}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1200 0 0 {name=RBN31 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l131 lab=BN30}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l132 lab=BN31}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1400 0 0 {name=RBN32 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l134 lab=BN31}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l135 lab=BN32}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 0 0 0 {name=RBN33 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l137 lab=BN32}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l138 lab=BN33}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 200 0 0 {name=RBN34 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 170 0 0 {name=l140 lab=BN33}
C {devices/lab_pin.sym} 2160 230 0 0 {name=l141 lab=BN34}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 400 0 0 {name=RBN35 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 370 0 0 {name=l143 lab=BN34}
C {devices/lab_pin.sym} 2160 430 0 0 {name=l144 lab=BN35}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 600 0 0 {name=RBN36 W=0.35 L=26.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 570 0 0 {name=l146 lab=BN35}
C {devices/lab_pin.sym} 2160 630 0 0 {name=l147 lab=BNSR}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MBN W=5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l149 lab=VCN}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l150 lab=VGP}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l151 lab=BNSR}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l152 lab=VDD}
T {half unit on VGP feeds the VCN diode} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 200 0 0 {name=MCN W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 170 0 0 {name=l153 lab=VCN}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l154 lab=VCN}
C {devices/lab_pin.sym} 2540 230 0 0 {name=l155 lab=CNS}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l156 lab=VSS}
T {VCN diode at the In cascode density} 2560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 400 0 0 {name=RCN W=0.35 L=1564.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l157 lab=CNS}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l159 lab=VSS}
T {0.5 V under the diode leaves 0.2 V on the In unit} 2560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=MSP W=2.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 0 0 {name=l160 lab=VCP}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l161 lab=VCN}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l162 lab=SPS}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l163 lab=VSS}
T {sink for the VCP diode} 2560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 800 0 0 {name=RSP W=0.35 L=938.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l164 lab=SPS}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 2500 800 0 0 {name=l166 lab=VSS}
T {sets about 0.3 uA in MSP} 2560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1000 0 0 {name=MCP W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 1030 0 0 {name=l167 lab=VCP}
C {devices/lab_pin.sym} 2500 1000 0 0 {name=l168 lab=VCP}
C {devices/lab_pin.sym} 2540 970 0 0 {name=l169 lab=CPS}
C {devices/lab_pin.sym} 2540 1000 0 0 {name=l170 lab=VDD}
T {VCP diode at the Ip cascode density} 2560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1200 0 0 {name=RCP W=0.35 L=1408.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l172 lab=CPS}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l173 lab=VSS}
T {0.45 V over the diode leaves 0.15 V on the Ip unit} 2560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1400 0 0 {name=MCNCL W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1370 0 0 {name=l174 lab=VCN}
C {devices/lab_pin.sym} 2500 1400 0 0 {name=l175 lab=BIAS_ENB}
C {devices/lab_pin.sym} 2540 1430 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 2540 1400 0 0 {name=l177 lab=VSS}
T {clamps VCN in power-down} 2560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MCPCL W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l178 lab=VCP}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l179 lab=BIAS_EN}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l181 lab=VDD}
T {clamps VCP in power-down} 2920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 0 0 0 {name=RRR1 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l182 lab=REFD}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l183 lab=RR1}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l184 lab=VSS}
T {R_ref unit, equal to the R_in unit} 3280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 200 0 0 {name=RRR2 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 170 0 0 {name=l185 lab=RR1}
C {devices/lab_pin.sym} 3240 230 0 0 {name=l186 lab=RR2}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 400 0 0 {name=RRR3 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 370 0 0 {name=l188 lab=RR2}
C {devices/lab_pin.sym} 3240 430 0 0 {name=l189 lab=RR3}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 600 0 0 {name=RRR4 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 570 0 0 {name=l191 lab=RR3}
C {devices/lab_pin.sym} 3240 630 0 0 {name=l192 lab=RR4}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 800 0 0 {name=RRR5 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 770 0 0 {name=l194 lab=RR4}
C {devices/lab_pin.sym} 3240 830 0 0 {name=l195 lab=RR5}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 1000 0 0 {name=RRR6 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 970 0 0 {name=l197 lab=RR5}
C {devices/lab_pin.sym} 3240 1030 0 0 {name=l198 lab=RR6}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 1200 0 0 {name=RRR7 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 1170 0 0 {name=l200 lab=RR6}
C {devices/lab_pin.sym} 3240 1230 0 0 {name=l201 lab=RR7}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3240 1400 0 0 {name=RRR8 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3240 1370 0 0 {name=l203 lab=RR7}
C {devices/lab_pin.sym} 3240 1430 0 0 {name=l204 lab=RR8}
C {devices/lab_pin.sym} 3220 1400 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 0 0 0 {name=RRR9 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l206 lab=RR8}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l207 lab=RR9}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 200 0 0 {name=RRR10 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 170 0 0 {name=l209 lab=RR9}
C {devices/lab_pin.sym} 3600 230 0 0 {name=l210 lab=RR10}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 400 0 0 {name=RRR11 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 370 0 0 {name=l212 lab=RR10}
C {devices/lab_pin.sym} 3600 430 0 0 {name=l213 lab=RR11}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 600 0 0 {name=RRR12 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 570 0 0 {name=l215 lab=RR11}
C {devices/lab_pin.sym} 3600 630 0 0 {name=l216 lab=RR12}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 800 0 0 {name=RRR13 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 770 0 0 {name=l218 lab=RR12}
C {devices/lab_pin.sym} 3600 830 0 0 {name=l219 lab=RR13}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 1000 0 0 {name=RRR14 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 970 0 0 {name=l221 lab=RR13}
C {devices/lab_pin.sym} 3600 1030 0 0 {name=l222 lab=RR14}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 1200 0 0 {name=RRR15 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=l224 lab=RR14}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=l225 lab=RR15}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 1400 0 0 {name=RRR16 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1370 0 0 {name=l227 lab=RR15}
C {devices/lab_pin.sym} 3600 1430 0 0 {name=l228 lab=RR16}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 0 0 0 {name=RRR17 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 -30 0 0 {name=l230 lab=RR16}
C {devices/lab_pin.sym} 3960 30 0 0 {name=l231 lab=RR17}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 200 0 0 {name=RRR18 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 170 0 0 {name=l233 lab=RR17}
C {devices/lab_pin.sym} 3960 230 0 0 {name=l234 lab=RR18}
C {devices/lab_pin.sym} 3940 200 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 400 0 0 {name=RRR19 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 370 0 0 {name=l236 lab=RR18}
C {devices/lab_pin.sym} 3960 430 0 0 {name=l237 lab=RR19}
C {devices/lab_pin.sym} 3940 400 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 600 0 0 {name=RRR20 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 570 0 0 {name=l239 lab=RR19}
C {devices/lab_pin.sym} 3960 630 0 0 {name=l240 lab=RR20}
C {devices/lab_pin.sym} 3940 600 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 800 0 0 {name=RRR21 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 770 0 0 {name=l242 lab=RR20}
C {devices/lab_pin.sym} 3960 830 0 0 {name=l243 lab=RR21}
C {devices/lab_pin.sym} 3940 800 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 1000 0 0 {name=RRR22 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 970 0 0 {name=l245 lab=RR21}
C {devices/lab_pin.sym} 3960 1030 0 0 {name=l246 lab=RR22}
C {devices/lab_pin.sym} 3940 1000 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 1200 0 0 {name=RRR23 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 1170 0 0 {name=l248 lab=RR22}
C {devices/lab_pin.sym} 3960 1230 0 0 {name=l249 lab=RR23}
C {devices/lab_pin.sym} 3940 1200 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3960 1400 0 0 {name=RRR24 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 1370 0 0 {name=l251 lab=RR23}
C {devices/lab_pin.sym} 3960 1430 0 0 {name=l252 lab=RR24}
C {devices/lab_pin.sym} 3940 1400 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 0 0 0 {name=RRR25 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 -30 0 0 {name=l254 lab=RR24}
C {devices/lab_pin.sym} 4320 30 0 0 {name=l255 lab=RR25}
C {devices/lab_pin.sym} 4300 0 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 200 0 0 {name=RRR26 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 170 0 0 {name=l257 lab=RR25}
C {devices/lab_pin.sym} 4320 230 0 0 {name=l258 lab=RR26}
C {devices/lab_pin.sym} 4300 200 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 400 0 0 {name=RRR27 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 370 0 0 {name=l260 lab=RR26}
C {devices/lab_pin.sym} 4320 430 0 0 {name=l261 lab=RR27}
C {devices/lab_pin.sym} 4300 400 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 600 0 0 {name=RRR28 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 570 0 0 {name=l263 lab=RR27}
C {devices/lab_pin.sym} 4320 630 0 0 {name=l264 lab=RR28}
C {devices/lab_pin.sym} 4300 600 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 800 0 0 {name=RRR29 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 770 0 0 {name=l266 lab=RR28}
C {devices/lab_pin.sym} 4320 830 0 0 {name=l267 lab=RR29}
C {devices/lab_pin.sym} 4300 800 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 1000 0 0 {name=RRR30 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 970 0 0 {name=l269 lab=RR29}
C {devices/lab_pin.sym} 4320 1030 0 0 {name=l270 lab=RR30}
C {devices/lab_pin.sym} 4300 1000 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 1200 0 0 {name=RRR31 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 1170 0 0 {name=l272 lab=RR30}
C {devices/lab_pin.sym} 4320 1230 0 0 {name=l273 lab=RR31}
C {devices/lab_pin.sym} 4300 1200 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4320 1400 0 0 {name=RRR32 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 1370 0 0 {name=l275 lab=RR31}
C {devices/lab_pin.sym} 4320 1430 0 0 {name=l276 lab=RR32}
C {devices/lab_pin.sym} 4300 1400 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 0 0 0 {name=RRR33 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 -30 0 0 {name=l278 lab=RR32}
C {devices/lab_pin.sym} 4680 30 0 0 {name=l279 lab=RR33}
C {devices/lab_pin.sym} 4660 0 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 200 0 0 {name=RRR34 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 170 0 0 {name=l281 lab=RR33}
C {devices/lab_pin.sym} 4680 230 0 0 {name=l282 lab=RR34}
C {devices/lab_pin.sym} 4660 200 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 400 0 0 {name=RRR35 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 370 0 0 {name=l284 lab=RR34}
C {devices/lab_pin.sym} 4680 430 0 0 {name=l285 lab=RR35}
C {devices/lab_pin.sym} 4660 400 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 600 0 0 {name=RRR36 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 570 0 0 {name=l287 lab=RR35}
C {devices/lab_pin.sym} 4680 630 0 0 {name=l288 lab=RR36}
C {devices/lab_pin.sym} 4660 600 0 0 {name=l289 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 800 0 0 {name=RRR37 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 770 0 0 {name=l290 lab=RR36}
C {devices/lab_pin.sym} 4680 830 0 0 {name=l291 lab=RR37}
C {devices/lab_pin.sym} 4660 800 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 1000 0 0 {name=RRR38 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 970 0 0 {name=l293 lab=RR37}
C {devices/lab_pin.sym} 4680 1030 0 0 {name=l294 lab=RR38}
C {devices/lab_pin.sym} 4660 1000 0 0 {name=l295 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 1200 0 0 {name=RRR39 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 1170 0 0 {name=l296 lab=RR38}
C {devices/lab_pin.sym} 4680 1230 0 0 {name=l297 lab=RR39}
C {devices/lab_pin.sym} 4660 1200 0 0 {name=l298 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 4680 1400 0 0 {name=RRR40 W=1.41 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4680 1370 0 0 {name=l299 lab=RR39}
C {devices/lab_pin.sym} 4680 1430 0 0 {name=l300 lab=VSS}
C {devices/lab_pin.sym} 4660 1400 0 0 {name=l301 lab=VSS}
C {devices/capa.sym} 5040 0 0 0 {name=CVGP m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5040 -30 0 0 {name=l302 lab=VGP}
C {devices/lab_pin.sym} 5040 30 0 0 {name=l303 lab=VSS}
C {devices/capa.sym} 5040 200 0 0 {name=CVCP m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 5040 170 0 0 {name=l304 lab=VCP}
C {devices/lab_pin.sym} 5040 230 0 0 {name=l305 lab=VSS}
C {devices/capa.sym} 5040 400 0 0 {name=CVCN m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 5040 370 0 0 {name=l306 lab=VCN}
C {devices/lab_pin.sym} 5040 430 0 0 {name=l307 lab=VSS}
C {devices/capa.sym} 5040 600 0 0 {name=CREFD m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5040 570 0 0 {name=l308 lab=REFD}
C {devices/lab_pin.sym} 5040 630 0 0 {name=l309 lab=VSS}
C {devices/capa.sym} 5040 800 0 0 {name=CTAIL m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5040 770 0 0 {name=l310 lab=TAIL}
C {devices/lab_pin.sym} 5040 830 0 0 {name=l311 lab=VSS}
C {devices/capa.sym} 5040 1000 0 0 {name=CDA m=1 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 5040 970 0 0 {name=l312 lab=DA}
C {devices/lab_pin.sym} 5040 1030 0 0 {name=l313 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5040 1200 0 0 {name=MLA2 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5060 1170 0 0 {name=l314 lab=LA}
C {devices/lab_pin.sym} 5020 1200 0 0 {name=l315 lab=DA}
C {devices/lab_pin.sym} 5060 1230 0 0 {name=l316 lab=FOOT}
C {devices/lab_pin.sym} 5060 1200 0 0 {name=l317 lab=VSS}
T {load diode, lower half} 5080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 1400 0 0 {name=MLB2 W=4 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5060 1370 0 0 {name=l318 lab=LB}
C {devices/lab_pin.sym} 5020 1400 0 0 {name=l319 lab=DA}
C {devices/lab_pin.sym} 5060 1430 0 0 {name=l320 lab=FOOT}
C {devices/lab_pin.sym} 5060 1400 0 0 {name=l321 lab=VSS}
T {load mirror, lower half} 5080 1440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=BIAS_EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=BIAS_ENB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VREF}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VGP}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VCP}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VCN}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=REFD}
