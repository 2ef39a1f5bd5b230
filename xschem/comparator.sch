v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IBIAS diode, half of 1 uA: long, 0.25 uA/sq} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPD2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
T {IBIAS diode, second unit} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPM W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {mirror unit: 0.5 uA into the NMOS diode} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MND W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=NB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {NMOS diode unit, 0.5 uA, long for mirror accuracy} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPC W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=BIAS_EN}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
T {power-down clamp to VDD, L=1 keeps ff_hot leakage near 1 nA} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=NB}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=BIAS_ENB}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
T {power-down clamp of the NMOS gate to VSS} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MTS1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=TS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=VSS}
T {signal tail unit, 0.5 uA} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MTS2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 0 {name=l29 lab=TS}
C {devices/lab_pin.sym} 480 220 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 520 250 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 220 0 0 {name=l32 lab=VSS}
T {signal tail unit, 0.5 uA} 560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MTR1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l33 lab=TR}
C {devices/lab_pin.sym} 980 220 0 0 {name=l34 lab=NB}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l36 lab=VSS}
T {threshold tail unit, equal to the signal tail} 1060 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MTR2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l37 lab=TR}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l40 lab=VSS}
T {threshold tail unit} 1560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 220 0 0 {name=MS1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l41 lab=PN}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l42 lab=INP}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l43 lab=TS}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l44 lab=VSS}
T {signal pair: lvt keeps the tail above 0.3 V at ss_cold} 2060 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 220 0 0 {name=MS2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l45 lab=PP}
C {devices/lab_pin.sym} 2480 220 0 0 {name=l46 lab=INN}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l47 lab=TS}
C {devices/lab_pin.sym} 2520 220 0 0 {name=l48 lab=VSS}
T {signal pair, weak inversion for gm/Id near 22} 2560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MR1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=PP}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=REFP}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=TR}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=VSS}
T {threshold pair, same size so Vth maps 1:1} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 440 0 0 {name=MR2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 410 0 0 {name=l53 lab=PN}
C {devices/lab_pin.sym} 480 440 0 0 {name=l54 lab=REFN}
C {devices/lab_pin.sym} 520 470 0 0 {name=l55 lab=TR}
C {devices/lab_pin.sym} 520 440 0 0 {name=l56 lab=VSS}
T {threshold pair} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 440 0 0 {name=RLP1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l58 lab=RLP1}
C {devices/lab_pin.sym} 980 440 0 0 {name=l59 lab=VSS}
T {load, 3 units of 144 kOhm: gain gm*R near 4} 1060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 440 0 0 {name=RLP2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l60 lab=RLP1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l61 lab=RLP2}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 440 0 0 {name=RLP3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 410 0 0 {name=l63 lab=RLP2}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l64 lab=PP}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 440 0 0 {name=RLN1 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 410 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2500 470 0 0 {name=l67 lab=RLN1}
C {devices/lab_pin.sym} 2480 440 0 0 {name=l68 lab=VSS}
T {load, 3 units of 144 kOhm: gain gm*R near 4} 2560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 660 0 0 {name=RLN2 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l69 lab=RLN1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l70 lab=RLN2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 660 0 0 {name=RLN3 L=143 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 630 0 0 {name=l72 lab=RLN2}
C {devices/lab_pin.sym} 500 690 0 0 {name=l73 lab=PN}
C {devices/lab_pin.sym} 480 660 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MLT W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l75 lab=LT}
C {devices/lab_pin.sym} 980 660 0 0 {name=l76 lab=CLK}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l78 lab=VSS}
T {latch tail switch} 1060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=ML1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l79 lab=XA}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l80 lab=PP}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l81 lab=LT}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l82 lab=VSS}
T {latch input pair, L=0.5 for offset} 1560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=ML2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l83 lab=XB}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l84 lab=PN}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l85 lab=LT}
C {devices/lab_pin.sym} 2020 660 0 0 {name=l86 lab=VSS}
T {latch input pair} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 660 0 0 {name=MXA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l87 lab=OA}
C {devices/lab_pin.sym} 2480 660 0 0 {name=l88 lab=OB}
C {devices/lab_pin.sym} 2520 690 0 0 {name=l89 lab=XA}
C {devices/lab_pin.sym} 2520 660 0 0 {name=l90 lab=VSS}
T {cross-coupled NMOS} 2560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MXB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l91 lab=OB}
C {devices/lab_pin.sym} -20 880 0 0 {name=l92 lab=OA}
C {devices/lab_pin.sym} 20 910 0 0 {name=l93 lab=XB}
C {devices/lab_pin.sym} 20 880 0 0 {name=l94 lab=VSS}
T {cross-coupled NMOS} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 880 0 0 {name=MPA W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 910 0 0 {name=l95 lab=OA}
C {devices/lab_pin.sym} 480 880 0 0 {name=l96 lab=OB}
C {devices/lab_pin.sym} 520 850 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 520 880 0 0 {name=l98 lab=VDD}
T {cross-coupled PMOS, lvt for ss_cold} 560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 880 0 0 {name=MPB W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l99 lab=OB}
C {devices/lab_pin.sym} 980 880 0 0 {name=l100 lab=OA}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l102 lab=VDD}
T {cross-coupled PMOS} 1060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 880 0 0 {name=MRA W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l103 lab=OA}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l104 lab=CLK}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l106 lab=VDD}
T {reset of OA} 1560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 880 0 0 {name=MRB W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 910 0 0 {name=l107 lab=OB}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l108 lab=CLK}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l110 lab=VDD}
T {reset of OB} 2060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 880 0 0 {name=MRXA W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 910 0 0 {name=l111 lab=XA}
C {devices/lab_pin.sym} 2480 880 0 0 {name=l112 lab=CLK}
C {devices/lab_pin.sym} 2520 850 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2520 880 0 0 {name=l114 lab=VDD}
T {reset of XA, clears the last decision} 2560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MRXB W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l115 lab=XB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l116 lab=CLK}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l118 lab=VDD}
T {reset of XB} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1100 0 0 {name=MIA1P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l119 lab=OAI}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l120 lab=OA}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l122 lab=VDD}
T {buffer: fixed load on OA, L=1 against lvt leakage} 560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MIA1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l123 lab=OAI}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l124 lab=OA}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l126 lab=VSS}
T {buffer, minimum size} 1060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1100 0 0 {name=MIB1P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l127 lab=OBI}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l128 lab=OB}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l130 lab=VDD}
T {buffer, mirror of the OA side} 1560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MIB1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l131 lab=OBI}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l132 lab=OB}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l134 lab=VSS}
T {buffer} 2060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1100 0 0 {name=MIA2P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1130 0 0 {name=l135 lab=OAD}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l136 lab=OAI}
C {devices/lab_pin.sym} 2520 1070 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2520 1100 0 0 {name=l138 lab=VDD}
T {second inverter restores polarity} 2560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MIA2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l139 lab=OAD}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l140 lab=OAI}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l142 lab=VSS}
T {buffer} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1320 0 0 {name=MIB2P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1350 0 0 {name=l143 lab=OBD}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l144 lab=OBI}
C {devices/lab_pin.sym} 520 1290 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l146 lab=VDD}
T {second inverter} 560 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1320 0 0 {name=MIB2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1290 0 0 {name=l147 lab=OBD}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l148 lab=OBI}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l150 lab=VSS}
T {buffer} 1060 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1320 0 0 {name=MQP1 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1350 0 0 {name=l151 lab=Q}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l152 lab=OAD}
C {devices/lab_pin.sym} 1520 1290 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l154 lab=VDD}
T {NAND pull-up, lvt for ss_cold, L=1 for leakage} 1560 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1320 0 0 {name=MQP2 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1350 0 0 {name=l155 lab=Q}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l156 lab=QB}
C {devices/lab_pin.sym} 2020 1290 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2020 1320 0 0 {name=l158 lab=VDD}
T {NAND pull-up} 2060 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1320 0 0 {name=MQN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1290 0 0 {name=l159 lab=Q}
C {devices/lab_pin.sym} 2480 1320 0 0 {name=l160 lab=OAD}
C {devices/lab_pin.sym} 2520 1350 0 0 {name=l161 lab=SQ}
C {devices/lab_pin.sym} 2520 1320 0 0 {name=l162 lab=VSS}
T {NAND pull-down, 2x for the series stack} 2560 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MQN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l163 lab=SQ}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l164 lab=QB}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l166 lab=VSS}
T {NAND pull-down} 60 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1540 0 0 {name=MBP1 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l167 lab=QB}
C {devices/lab_pin.sym} 480 1540 0 0 {name=l168 lab=OBD}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 520 1540 0 0 {name=l170 lab=VDD}
T {NAND pull-up} 560 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1540 0 0 {name=MBP2 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l171 lab=QB}
C {devices/lab_pin.sym} 980 1540 0 0 {name=l172 lab=Q}
C {devices/lab_pin.sym} 1020 1510 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l174 lab=VDD}
T {NAND pull-up} 1060 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1540 0 0 {name=MBP3 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l175 lab=QB}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l176 lab=BIAS_EN}
C {devices/lab_pin.sym} 1520 1510 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1520 1540 0 0 {name=l178 lab=VDD}
T {forces QB high, so Q = 0, in power-down} 1560 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1540 0 0 {name=MBN1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1510 0 0 {name=l179 lab=QB}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l180 lab=OBD}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l181 lab=SB}
C {devices/lab_pin.sym} 2020 1540 0 0 {name=l182 lab=VSS}
T {NAND3 pull-down, 3x for the stack} 2060 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1540 0 0 {name=MBN2 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1510 0 0 {name=l183 lab=SB}
C {devices/lab_pin.sym} 2480 1540 0 0 {name=l184 lab=Q}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l185 lab=SE}
C {devices/lab_pin.sym} 2520 1540 0 0 {name=l186 lab=VSS}
T {NAND3 pull-down} 2560 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MBN3 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l187 lab=SE}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l188 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l190 lab=VSS}
T {NAND3 pull-down, BIAS_EN input} 60 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1760 0 0 {name=CWPP m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l191 lab=PP}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l192 lab=VSS}
T {wire estimate} 560 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1760 0 0 {name=CWPN m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l193 lab=PN}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l194 lab=VSS}
T {wire estimate} 1060 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1760 0 0 {name=CWOA m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l195 lab=OA}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l196 lab=VSS}
T {wire estimate} 1560 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1760 0 0 {name=CWOB m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l197 lab=OB}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l198 lab=VSS}
T {wire estimate} 2060 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1760 0 0 {name=CWQ m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l199 lab=Q}
C {devices/lab_pin.sym} 2500 1790 0 0 {name=l200 lab=VSS}
T {wire estimate} 2560 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=CWQB m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l201 lab=QB}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l202 lab=VSS}
T {wire estimate} 60 1960 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=BIAS_EN}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=BIAS_ENB}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=CLK}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=INP}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=INN}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=REFP}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=REFN}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=Q}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=QB}
