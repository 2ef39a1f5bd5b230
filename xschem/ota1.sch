v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=2 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bias input diode: pin near VDD-0.9 V for the sink} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPN W=2 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=NBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {1 uA to the NMOS bias diode} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=NBIAS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {NMOS bias unit, long for matching} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNPC W=1.0 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=PCAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {half unit feeds the PMOS cascode diode} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPPC W=2.2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=PCAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=PCAS}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {lvt diode long and narrow: sets FP/FN about 0.3 V below VDD} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPNC W=1.0 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=NCAS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {half unit feeds the NMOS cascode diode} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNNC W=0.5 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MT W=2 L=4 nf=1 mult=19 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 880 520 0 0 {name=l62 lab=NBIAS}
C {devices/lab_pin.sym} 920 550 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 520 0 0 {name=l64 lab=VSS}
T {tail 19 units, 19 uA: 9.5 uA per input side, 27.7 uA for the OTA against its 28 uA budget. One mismatch draw for all 19 is harmless in the common-mode tail} 840 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MTP W=14 L=6 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l65 lab=FP}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l66 lab=IBIAS}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l68 lab=VDD}
T {fixed folding source, strong inversion for low gm} 1140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MTN W=14 L=6 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l69 lab=FN}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MXP W=10 L=4 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l73 lab=FP}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=CMG}
C {devices/lab_pin.sym} 20 750 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=VDD}
T {common-mode trim source, lvt to mirror the CMFB diode} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 780 0 0 {name=MXN W=10 L=4 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 0 {name=l77 lab=FN}
C {devices/lab_pin.sym} 280 780 0 0 {name=l78 lab=CMG}
C {devices/lab_pin.sym} 320 750 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 320 780 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=MCP W=30 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 0 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 580 780 0 0 {name=l82 lab=PCAS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l83 lab=FP}
C {devices/lab_pin.sym} 620 780 0 0 {name=l84 lab=VDD}
T {PMOS cascode lvt for headroom at 1.62 V, ten fingers of 3 um as drawn} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=MCN W=30 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 810 0 0 {name=l85 lab=OUTN}
C {devices/lab_pin.sym} 880 780 0 0 {name=l86 lab=PCAS}
C {devices/lab_pin.sym} 920 750 0 0 {name=l87 lab=FN}
C {devices/lab_pin.sym} 920 780 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNCP W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l89 lab=OUTP}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l90 lab=NCAS}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l91 lab=SP}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l92 lab=VSS}
T {NMOS cascode, four fingers of 2.5 um as drawn} 1140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MNCN W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l94 lab=NCAS}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l95 lab=SN}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MSP W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=SP}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=NBIAS}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=VSS}
T {cascoded sink 2 units, long for low gm} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MSN W=4 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l101 lab=SN}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l102 lab=NBIAS}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1040 0 0 {name=MAO W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l105 lab=CMD}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l106 lab=OUTP}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l107 lab=CSA}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l108 lab=VSS}
T {CMFB sense pair per side, lvt for tail headroom} 540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1040 0 0 {name=MAR W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l109 lab=CMG}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l110 lab=VCM}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l111 lab=CSA}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1040 0 0 {name=MBO W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l113 lab=CMD}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l114 lab=OUTN}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l115 lab=CSB}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1040 0 0 {name=MBR W=1 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l117 lab=CMG}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l118 lab=VCM}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l119 lab=CSB}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MAT W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 lab=CSA}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=NBIAS}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=VSS}
T {CMFB tail one unit per pair} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MBT W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {devices/capa.sym} 1200 1300 0 0 {name=COUTP value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l137 lab=OUTP}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 1500 1300 0 0 {name=COUTN value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l139 lab=OUTN}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 0 1560 0 0 {name=CFP value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l141 lab=FP}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 300 1560 0 0 {name=CFN value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l143 lab=FN}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 600 1560 0 0 {name=CTAIL value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l145 lab=TAIL}
C {devices/lab_pin.sym} 600 1590 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 900 1560 0 0 {name=CCMG value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l147 lab=CMG}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 1200 1560 0 0 {name=CINP value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l149 lab=INP}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 1500 1560 0 0 {name=CINN value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l151 lab=INN}
C {devices/lab_pin.sym} 1500 1590 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=M1A W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l201 lab=FN}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l202 lab=INP}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l203 lab=TAIL}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1820 0 0 {name=M1B W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l205 lab=FN}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l206 lab=INP}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l207 lab=TAIL}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1820 0 0 {name=M1C W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l209 lab=FN}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l210 lab=INP}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l211 lab=TAIL}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1820 0 0 {name=M1D W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l213 lab=FN}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l214 lab=INP}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l215 lab=TAIL}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1820 0 0 {name=M1E W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l217 lab=FN}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l218 lab=INP}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l219 lab=TAIL}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1820 0 0 {name=M1F W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 0 {name=l221 lab=FN}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l222 lab=INP}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=l223 lab=TAIL}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1820 0 0 {name=M1G W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l225 lab=FN}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l226 lab=INP}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l227 lab=TAIL}
C {devices/lab_pin.sym} 1820 1820 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1820 0 0 {name=M1H W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l229 lab=FN}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l230 lab=INP}
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l231 lab=TAIL}
C {devices/lab_pin.sym} 2120 1820 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1820 0 0 {name=M1I W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1790 0 0 {name=l233 lab=FN}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l234 lab=INP}
C {devices/lab_pin.sym} 2420 1850 0 0 {name=l235 lab=TAIL}
C {devices/lab_pin.sym} 2420 1820 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1820 0 0 {name=M1J W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1790 0 0 {name=l237 lab=FN}
C {devices/lab_pin.sym} 2680 1820 0 0 {name=l238 lab=INP}
C {devices/lab_pin.sym} 2720 1850 0 0 {name=l239 lab=TAIL}
C {devices/lab_pin.sym} 2720 1820 0 0 {name=l240 lab=VSS}
T {input pair, INP side: 10 units of 50 by 2, W*L 1000 um2 per side for offset and flicker, weak inversion. Separate units for the common-centroid rows, each on its own gate contact} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2080 0 0 {name=M2A W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l241 lab=FP}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l242 lab=INN}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l243 lab=TAIL}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2080 0 0 {name=M2B W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l245 lab=FP}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l246 lab=INN}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l247 lab=TAIL}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2080 0 0 {name=M2C W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l249 lab=FP}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l250 lab=INN}
C {devices/lab_pin.sym} 620 2110 0 0 {name=l251 lab=TAIL}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2080 0 0 {name=M2D W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2050 0 0 {name=l253 lab=FP}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l254 lab=INN}
C {devices/lab_pin.sym} 920 2110 0 0 {name=l255 lab=TAIL}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2080 0 0 {name=M2E W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 0 {name=l257 lab=FP}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l258 lab=INN}
C {devices/lab_pin.sym} 1220 2110 0 0 {name=l259 lab=TAIL}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2080 0 0 {name=M2F W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2050 0 0 {name=l261 lab=FP}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l262 lab=INN}
C {devices/lab_pin.sym} 1520 2110 0 0 {name=l263 lab=TAIL}
C {devices/lab_pin.sym} 1520 2080 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2080 0 0 {name=M2G W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2050 0 0 {name=l265 lab=FP}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l266 lab=INN}
C {devices/lab_pin.sym} 1820 2110 0 0 {name=l267 lab=TAIL}
C {devices/lab_pin.sym} 1820 2080 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2080 0 0 {name=M2H W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 2050 0 0 {name=l269 lab=FP}
C {devices/lab_pin.sym} 2080 2080 0 0 {name=l270 lab=INN}
C {devices/lab_pin.sym} 2120 2110 0 0 {name=l271 lab=TAIL}
C {devices/lab_pin.sym} 2120 2080 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2080 0 0 {name=M2I W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2050 0 0 {name=l273 lab=FP}
C {devices/lab_pin.sym} 2380 2080 0 0 {name=l274 lab=INN}
C {devices/lab_pin.sym} 2420 2110 0 0 {name=l275 lab=TAIL}
C {devices/lab_pin.sym} 2420 2080 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 2080 0 0 {name=M2J W=50 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 2050 0 0 {name=l277 lab=FP}
C {devices/lab_pin.sym} 2680 2080 0 0 {name=l278 lab=INN}
C {devices/lab_pin.sym} 2720 2110 0 0 {name=l279 lab=TAIL}
C {devices/lab_pin.sym} 2720 2080 0 0 {name=l280 lab=VSS}
T {input pair, INN side: 10 units of 50 by 2, W*L 1000 um2 per side for offset and flicker, weak inversion. Separate units for the common-centroid rows, each on its own gate contact} -60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=MD1 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l281 lab=TAIL}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l283 lab=TAIL}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2340 0 0 {name=MD2 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 0 {name=l285 lab=TAIL}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l287 lab=TAIL}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2340 0 0 {name=MD3 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l289 lab=TAIL}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l291 lab=TAIL}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2340 0 0 {name=MD4 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2310 0 0 {name=l293 lab=TAIL}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l295 lab=TAIL}
C {devices/lab_pin.sym} 920 2340 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2340 0 0 {name=MD5 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2310 0 0 {name=l297 lab=TAIL}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l299 lab=TAIL}
C {devices/lab_pin.sym} 1220 2340 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2340 0 0 {name=MD6 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2310 0 0 {name=l301 lab=TAIL}
C {devices/lab_pin.sym} 1480 2340 0 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l303 lab=TAIL}
C {devices/lab_pin.sym} 1520 2340 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2340 0 0 {name=MD7 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2310 0 0 {name=l305 lab=TAIL}
C {devices/lab_pin.sym} 1780 2340 0 0 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l307 lab=TAIL}
C {devices/lab_pin.sym} 1820 2340 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2340 0 0 {name=MD8 W=12.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 2310 0 0 {name=l309 lab=TAIL}
C {devices/lab_pin.sym} 2080 2340 0 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l311 lab=TAIL}
C {devices/lab_pin.sym} 2120 2340 0 0 {name=l312 lab=VSS}
T {dummy fingers at both ends of each of the four input pair rows, gates on VSS} -60 2390 0 0 0.2 0.2 {}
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
