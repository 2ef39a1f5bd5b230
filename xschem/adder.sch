v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1P1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=X1P}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=n1p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {w1 branch: 7 units, about 1.0 MOhm (0.35 um wide units keep the poly cap and the y pole down)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R1P2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l4 lab=n1p1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l5 lab=n1p2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R1P3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=n1p2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=n1p3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R1P4 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l10 lab=n1p3}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l11 lab=n1p4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R1P5 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l13 lab=n1p4}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l14 lab=n1p5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=R1P6 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l16 lab=n1p5}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l17 lab=n1p6}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 0 0 {name=R1P7 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l19 lab=n1p6}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l20 lab=YP}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 0 0 0 {name=R2P1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l22 lab=X2P}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l23 lab=n2p1}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l24 lab=VSS}
T {w2 branch: 10 units for w2/w1 = 0.7} 3560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=R2P2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l25 lab=n2p1}
C {devices/lab_pin.sym} 0 250 0 0 {name=l26 lab=n2p2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 220 0 0 {name=R2P3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 190 0 0 {name=l28 lab=n2p2}
C {devices/lab_pin.sym} 500 250 0 0 {name=l29 lab=n2p3}
C {devices/lab_pin.sym} 480 220 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 220 0 0 {name=R2P4 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l31 lab=n2p3}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l32 lab=n2p4}
C {devices/lab_pin.sym} 980 220 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 220 0 0 {name=R2P5 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l34 lab=n2p4}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l35 lab=n2p5}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 220 0 0 {name=R2P6 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l37 lab=n2p5}
C {devices/lab_pin.sym} 2000 250 0 0 {name=l38 lab=n2p6}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 220 0 0 {name=R2P7 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l40 lab=n2p6}
C {devices/lab_pin.sym} 2500 250 0 0 {name=l41 lab=n2p7}
C {devices/lab_pin.sym} 2480 220 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 220 0 0 {name=R2P8 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 190 0 0 {name=l43 lab=n2p7}
C {devices/lab_pin.sym} 3000 250 0 0 {name=l44 lab=n2p8}
C {devices/lab_pin.sym} 2980 220 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 220 0 0 {name=R2P9 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 190 0 0 {name=l46 lab=n2p8}
C {devices/lab_pin.sym} 3500 250 0 0 {name=l47 lab=n2p9}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 440 0 0 {name=R2P10 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l49 lab=n2p9}
C {devices/lab_pin.sym} 0 470 0 0 {name=l50 lab=YP}
C {devices/lab_pin.sym} -20 440 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 440 0 0 {name=RSP1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 410 0 0 {name=l52 lab=VCM}
C {devices/lab_pin.sym} 500 470 0 0 {name=l53 lab=nSp1}
C {devices/lab_pin.sym} 480 440 0 0 {name=l54 lab=VSS}
T {shunt to VCM: 20 units sets the output common mode} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 440 0 0 {name=RSP2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l55 lab=nSp1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l56 lab=nSp2}
C {devices/lab_pin.sym} 980 440 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 440 0 0 {name=RSP3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l58 lab=nSp2}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l59 lab=nSp3}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 440 0 0 {name=RSP4 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 410 0 0 {name=l61 lab=nSp3}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l62 lab=nSp4}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 440 0 0 {name=RSP5 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 410 0 0 {name=l64 lab=nSp4}
C {devices/lab_pin.sym} 2500 470 0 0 {name=l65 lab=nSp5}
C {devices/lab_pin.sym} 2480 440 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 440 0 0 {name=RSP6 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 410 0 0 {name=l67 lab=nSp5}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l68 lab=nSp6}
C {devices/lab_pin.sym} 2980 440 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 440 0 0 {name=RSP7 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 410 0 0 {name=l70 lab=nSp6}
C {devices/lab_pin.sym} 3500 470 0 0 {name=l71 lab=nSp7}
C {devices/lab_pin.sym} 3480 440 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 660 0 0 {name=RSP8 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l73 lab=nSp7}
C {devices/lab_pin.sym} 0 690 0 0 {name=l74 lab=nSp8}
C {devices/lab_pin.sym} -20 660 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 660 0 0 {name=RSP9 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 630 0 0 {name=l76 lab=nSp8}
C {devices/lab_pin.sym} 500 690 0 0 {name=l77 lab=nSp9}
C {devices/lab_pin.sym} 480 660 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 660 0 0 {name=RSP10 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l79 lab=nSp9}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l80 lab=nSp10}
C {devices/lab_pin.sym} 980 660 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 660 0 0 {name=RSP11 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l82 lab=nSp10}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l83 lab=nSp11}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 660 0 0 {name=RSP12 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l85 lab=nSp11}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l86 lab=nSp12}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 660 0 0 {name=RSP13 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l88 lab=nSp12}
C {devices/lab_pin.sym} 2500 690 0 0 {name=l89 lab=nSp13}
C {devices/lab_pin.sym} 2480 660 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 660 0 0 {name=RSP14 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l91 lab=nSp13}
C {devices/lab_pin.sym} 3000 690 0 0 {name=l92 lab=nSp14}
C {devices/lab_pin.sym} 2980 660 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 660 0 0 {name=RSP15 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 630 0 0 {name=l94 lab=nSp14}
C {devices/lab_pin.sym} 3500 690 0 0 {name=l95 lab=nSp15}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 880 0 0 {name=RSP16 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l97 lab=nSp15}
C {devices/lab_pin.sym} 0 910 0 0 {name=l98 lab=nSp16}
C {devices/lab_pin.sym} -20 880 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 880 0 0 {name=RSP17 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 850 0 0 {name=l100 lab=nSp16}
C {devices/lab_pin.sym} 500 910 0 0 {name=l101 lab=nSp17}
C {devices/lab_pin.sym} 480 880 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 880 0 0 {name=RSP18 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l103 lab=nSp17}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l104 lab=nSp18}
C {devices/lab_pin.sym} 980 880 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 880 0 0 {name=RSP19 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l106 lab=nSp18}
C {devices/lab_pin.sym} 1500 910 0 0 {name=l107 lab=nSp19}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 880 0 0 {name=RSP20 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 850 0 0 {name=l109 lab=nSp19}
C {devices/lab_pin.sym} 2000 910 0 0 {name=l110 lab=YP}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l111 lab=VSS}
C {devices/capa.sym} 2500 880 0 0 {name=CWP m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2500 850 0 0 {name=l112 lab=YP}
C {devices/lab_pin.sym} 2500 910 0 0 {name=l113 lab=VSS}
T {y wire to both comparators} 2560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 880 0 0 {name=R1N1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 850 0 0 {name=l114 lab=X1N}
C {devices/lab_pin.sym} 3000 910 0 0 {name=l115 lab=n1n1}
C {devices/lab_pin.sym} 2980 880 0 0 {name=l116 lab=VSS}
T {w1 branch: 7 units, about 1.0 MOhm} 3060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 880 0 0 {name=R1N2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 850 0 0 {name=l117 lab=n1n1}
C {devices/lab_pin.sym} 3500 910 0 0 {name=l118 lab=n1n2}
C {devices/lab_pin.sym} 3480 880 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=R1N3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l120 lab=n1n2}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l121 lab=n1n3}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1100 0 0 {name=R1N4 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l123 lab=n1n3}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l124 lab=n1n4}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1100 0 0 {name=R1N5 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l126 lab=n1n4}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l127 lab=n1n5}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1100 0 0 {name=R1N6 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l129 lab=n1n5}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l130 lab=n1n6}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1100 0 0 {name=R1N7 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l132 lab=n1n6}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l133 lab=YN}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1100 0 0 {name=R2N1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1070 0 0 {name=l135 lab=X2N}
C {devices/lab_pin.sym} 2500 1130 0 0 {name=l136 lab=n2n1}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l137 lab=VSS}
T {w2 branch: 10 units for w2/w1 = 0.7} 2560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1100 0 0 {name=R2N2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l138 lab=n2n1}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l139 lab=n2n2}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 1100 0 0 {name=R2N3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1070 0 0 {name=l141 lab=n2n2}
C {devices/lab_pin.sym} 3500 1130 0 0 {name=l142 lab=n2n3}
C {devices/lab_pin.sym} 3480 1100 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1320 0 0 {name=R2N4 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l144 lab=n2n3}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l145 lab=n2n4}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1320 0 0 {name=R2N5 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1290 0 0 {name=l147 lab=n2n4}
C {devices/lab_pin.sym} 500 1350 0 0 {name=l148 lab=n2n5}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1320 0 0 {name=R2N6 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l150 lab=n2n5}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l151 lab=n2n6}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1320 0 0 {name=R2N7 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1290 0 0 {name=l153 lab=n2n6}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l154 lab=n2n7}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1320 0 0 {name=R2N8 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1290 0 0 {name=l156 lab=n2n7}
C {devices/lab_pin.sym} 2000 1350 0 0 {name=l157 lab=n2n8}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1320 0 0 {name=R2N9 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1290 0 0 {name=l159 lab=n2n8}
C {devices/lab_pin.sym} 2500 1350 0 0 {name=l160 lab=n2n9}
C {devices/lab_pin.sym} 2480 1320 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1320 0 0 {name=R2N10 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1290 0 0 {name=l162 lab=n2n9}
C {devices/lab_pin.sym} 3000 1350 0 0 {name=l163 lab=YN}
C {devices/lab_pin.sym} 2980 1320 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 1320 0 0 {name=RSN1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1290 0 0 {name=l165 lab=VCM}
C {devices/lab_pin.sym} 3500 1350 0 0 {name=l166 lab=nSn1}
C {devices/lab_pin.sym} 3480 1320 0 0 {name=l167 lab=VSS}
T {shunt to VCM: 20 units sets the output common mode} 3560 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1540 0 0 {name=RSN2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l168 lab=nSn1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l169 lab=nSn2}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1540 0 0 {name=RSN3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1510 0 0 {name=l171 lab=nSn2}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l172 lab=nSn3}
C {devices/lab_pin.sym} 480 1540 0 0 {name=l173 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1540 0 0 {name=RSN4 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1510 0 0 {name=l174 lab=nSn3}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l175 lab=nSn4}
C {devices/lab_pin.sym} 980 1540 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1540 0 0 {name=RSN5 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1510 0 0 {name=l177 lab=nSn4}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l178 lab=nSn5}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1540 0 0 {name=RSN6 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1510 0 0 {name=l180 lab=nSn5}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l181 lab=nSn6}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1540 0 0 {name=RSN7 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1510 0 0 {name=l183 lab=nSn6}
C {devices/lab_pin.sym} 2500 1570 0 0 {name=l184 lab=nSn7}
C {devices/lab_pin.sym} 2480 1540 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1540 0 0 {name=RSN8 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1510 0 0 {name=l186 lab=nSn7}
C {devices/lab_pin.sym} 3000 1570 0 0 {name=l187 lab=nSn8}
C {devices/lab_pin.sym} 2980 1540 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 1540 0 0 {name=RSN9 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1510 0 0 {name=l189 lab=nSn8}
C {devices/lab_pin.sym} 3500 1570 0 0 {name=l190 lab=nSn9}
C {devices/lab_pin.sym} 3480 1540 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1760 0 0 {name=RSN10 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l192 lab=nSn9}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l193 lab=nSn10}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1760 0 0 {name=RSN11 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l195 lab=nSn10}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l196 lab=nSn11}
C {devices/lab_pin.sym} 480 1760 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1760 0 0 {name=RSN12 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l198 lab=nSn11}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l199 lab=nSn12}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1760 0 0 {name=RSN13 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l201 lab=nSn12}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l202 lab=nSn13}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1760 0 0 {name=RSN14 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l204 lab=nSn13}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l205 lab=nSn14}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1760 0 0 {name=RSN15 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l207 lab=nSn14}
C {devices/lab_pin.sym} 2500 1790 0 0 {name=l208 lab=nSn15}
C {devices/lab_pin.sym} 2480 1760 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 1760 0 0 {name=RSN16 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1730 0 0 {name=l210 lab=nSn15}
C {devices/lab_pin.sym} 3000 1790 0 0 {name=l211 lab=nSn16}
C {devices/lab_pin.sym} 2980 1760 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 1760 0 0 {name=RSN17 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1730 0 0 {name=l213 lab=nSn16}
C {devices/lab_pin.sym} 3500 1790 0 0 {name=l214 lab=nSn17}
C {devices/lab_pin.sym} 3480 1760 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1980 0 0 {name=RSN18 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l216 lab=nSn17}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l217 lab=nSn18}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1980 0 0 {name=RSN19 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1950 0 0 {name=l219 lab=nSn18}
C {devices/lab_pin.sym} 500 2010 0 0 {name=l220 lab=nSn19}
C {devices/lab_pin.sym} 480 1980 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1980 0 0 {name=RSN20 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1950 0 0 {name=l222 lab=nSn19}
C {devices/lab_pin.sym} 1000 2010 0 0 {name=l223 lab=YN}
C {devices/lab_pin.sym} 980 1980 0 0 {name=l224 lab=VSS}
C {devices/capa.sym} 1500 1980 0 0 {name=CWN m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1950 0 0 {name=l225 lab=YN}
C {devices/lab_pin.sym} 1500 2010 0 0 {name=l226 lab=VSS}
T {y wire to both comparators} 1560 1960 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=VCM}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=X1P}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=X1N}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=X2P}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=X2N}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=YP}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=YN}
