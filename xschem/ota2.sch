v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=2 L=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bias input diode, two 0.5 uA units: pin near VDD-0.9 V} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPN W=1 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=NBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {0.5 uA to the NMOS bias diode} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {NMOS bias unit 0.5 uA} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNPC W=0.5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=PCAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {feeds the PMOS cascode diode} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPPC W=1.1 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=PCAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=PCAS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {lvt diode long and narrow: sets FP/FN about 0.3 V below VDD} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPNC W=0.5 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=NCAS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {feeds the NMOS cascode diode} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNNC W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=NCAS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=NCAS}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {long narrow diode: sink Vds about 0.3 V} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MCL1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 lab=BIAS_EN}
C {devices/lab_pin.sym} 320 230 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 lab=VDD}
T {clamps pull every bias gate to its rail when BIAS_EN is low} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MCL2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l33 lab=PCAS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 lab=BIAS_EN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 620 260 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MCL3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l37 lab=CMG}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 lab=BIAS_EN}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 920 260 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MCL4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l41 lab=CMD}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 lab=BIAS_EN}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MCL5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 lab=NBIAS}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 lab=BIAS_ENB}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCL6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=NCAS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=BIAS_ENB}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=M1 W=50 L=2 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l53 lab=FN}
C {devices/lab_pin.sym} 280 520 0 0 {name=l54 lab=INP}
C {devices/lab_pin.sym} 320 550 0 0 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 320 520 0 0 {name=l56 lab=VSS}
T {input pair: 100 um2, second stage so offset and noise are divided by the first} 240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=M2 W=50 L=2 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l57 lab=FP}
C {devices/lab_pin.sym} 580 520 0 0 {name=l58 lab=INN}
C {devices/lab_pin.sym} 620 550 0 0 {name=l59 lab=TAIL}
C {devices/lab_pin.sym} 620 520 0 0 {name=l60 lab=VSS}
T {input pair: 100 um2, second stage so offset and noise are divided by the first} 540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MT W=1 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 880 520 0 0 {name=l62 lab=NBIAS}
C {devices/lab_pin.sym} 920 550 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 520 0 0 {name=l64 lab=VSS}
T {tail 8 units} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MTP W=3 L=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l65 lab=FP}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l66 lab=IBIAS}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l68 lab=VDD}
T {fixed folding source, strong inversion for low gm} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MTN W=3 L=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l69 lab=FN}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MXP W=4 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l73 lab=FP}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=CMG}
C {devices/lab_pin.sym} 20 750 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=VDD}
T {common-mode trim source, lvt to mirror the CMFB diode} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 780 0 0 {name=MXN W=4 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 0 {name=l77 lab=FN}
C {devices/lab_pin.sym} 280 780 0 0 {name=l78 lab=CMG}
C {devices/lab_pin.sym} 320 750 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 320 780 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=MCP W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 0 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 580 780 0 0 {name=l82 lab=PCAS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l83 lab=FP}
C {devices/lab_pin.sym} 620 780 0 0 {name=l84 lab=VDD}
T {PMOS cascode lvt for headroom at 1.62 V} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=MCN W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 810 0 0 {name=l85 lab=OUTN}
C {devices/lab_pin.sym} 880 780 0 0 {name=l86 lab=PCAS}
C {devices/lab_pin.sym} 920 750 0 0 {name=l87 lab=FN}
C {devices/lab_pin.sym} 920 780 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNCP W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l89 lab=OUTP}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l90 lab=NCAS}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l91 lab=SP}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l92 lab=VSS}
T {NMOS cascode} 1140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MNCN W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l94 lab=NCAS}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l95 lab=SN}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MSP W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=SP}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=NBIAS}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=VSS}
T {cascoded sink one unit, long for low gm} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MSN W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l101 lab=SN}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l102 lab=NBIAS}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1040 0 0 {name=MAO W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l105 lab=CMD}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l106 lab=OUTP}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l107 lab=CSA}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l108 lab=VSS}
T {CMFB sense pair per side, lvt for tail headroom} 540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1040 0 0 {name=MAR W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l109 lab=CMG}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l110 lab=VCM}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l111 lab=CSA}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1040 0 0 {name=MBO W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l113 lab=CMD}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l114 lab=OUTN}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l115 lab=CSB}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1040 0 0 {name=MBR W=0.5 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l117 lab=CMG}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l118 lab=VCM}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l119 lab=CSB}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MAT W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 lab=CSA}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=NBIAS}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=VSS}
T {CMFB tail one unit per pair} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MBT W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l125 lab=CSB}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l126 lab=NBIAS}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=MDG W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l129 lab=CMG}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l130 lab=CMG}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l132 lab=VDD}
T {CMFB diode that drives the trim sources} 540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=MDD W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l133 lab=CMD}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l134 lab=CMD}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=CCP W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l137 lab=OUTP}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l138 lab=VSS}
T {0.45 pF sets the loop unity gain near 5 MHz} 1140 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1300 0 0 {name=CCN W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l139 lab=OUTN}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 0 1560 0 0 {name=COUTP value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l141 lab=OUTP}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 300 1560 0 0 {name=COUTN value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l143 lab=OUTN}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 600 1560 0 0 {name=CFP value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l145 lab=FP}
C {devices/lab_pin.sym} 600 1590 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 900 1560 0 0 {name=CFN value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l147 lab=FN}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 1200 1560 0 0 {name=CTAIL value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l149 lab=TAIL}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 1500 1560 0 0 {name=CCMG value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l151 lab=CMG}
C {devices/lab_pin.sym} 1500 1590 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 0 1820 0 0 {name=CINP value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l153 lab=INP}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 300 1820 0 0 {name=CINN value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 1790 0 0 {name=l155 lab=INN}
C {devices/lab_pin.sym} 300 1850 0 0 {name=l156 lab=VSS}
C {devices/iopin.sym} -400 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=BIAS_EN}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=BIAS_ENB}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -400 160 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -400 200 0 0 {name=p7 lab=INP}
C {devices/ipin.sym} -400 240 0 0 {name=p8 lab=INN}
C {devices/opin.sym} -400 280 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -400 320 0 0 {name=p10 lab=OUTN}
