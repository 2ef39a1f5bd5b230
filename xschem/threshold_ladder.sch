v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=S1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {identical 4.2 kOhm units: 3 above TH, 2 between the taps, 67 below} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 0 0 0 {name=R2 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l4 lab=S1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l5 lab=S2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=R3 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=S2}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=TH}
C {devices/lab_pin.sym} 980 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 0 0 0 {name=R4 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l10 lab=TH}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l11 lab=S4}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l12 lab=VSS}
T {TH - TL = 2/72 of VREF = 25 mV} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=R5 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l13 lab=S4}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l14 lab=TL}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 0 0 0 {name=R6 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l16 lab=TL}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l17 lab=S6}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 0 0 0 {name=R7 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l19 lab=S6}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l20 lab=S7}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 0 0 0 {name=R8 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l22 lab=S7}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l23 lab=S8}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 220 0 0 {name=R9 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l25 lab=S8}
C {devices/lab_pin.sym} 0 250 0 0 {name=l26 lab=S9}
C {devices/lab_pin.sym} -20 220 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 220 0 0 {name=R10 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 190 0 0 {name=l28 lab=S9}
C {devices/lab_pin.sym} 500 250 0 0 {name=l29 lab=S10}
C {devices/lab_pin.sym} 480 220 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 220 0 0 {name=R11 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l31 lab=S10}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l32 lab=S11}
C {devices/lab_pin.sym} 980 220 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 220 0 0 {name=R12 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l34 lab=S11}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l35 lab=S12}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 220 0 0 {name=R13 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l37 lab=S12}
C {devices/lab_pin.sym} 2000 250 0 0 {name=l38 lab=S13}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 220 0 0 {name=R14 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l40 lab=S13}
C {devices/lab_pin.sym} 2500 250 0 0 {name=l41 lab=S14}
C {devices/lab_pin.sym} 2480 220 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 220 0 0 {name=R15 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 190 0 0 {name=l43 lab=S14}
C {devices/lab_pin.sym} 3000 250 0 0 {name=l44 lab=S15}
C {devices/lab_pin.sym} 2980 220 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 220 0 0 {name=R16 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 190 0 0 {name=l46 lab=S15}
C {devices/lab_pin.sym} 3500 250 0 0 {name=l47 lab=S16}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 440 0 0 {name=R17 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l49 lab=S16}
C {devices/lab_pin.sym} 0 470 0 0 {name=l50 lab=S17}
C {devices/lab_pin.sym} -20 440 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 440 0 0 {name=R18 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 410 0 0 {name=l52 lab=S17}
C {devices/lab_pin.sym} 500 470 0 0 {name=l53 lab=S18}
C {devices/lab_pin.sym} 480 440 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 440 0 0 {name=R19 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l55 lab=S18}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l56 lab=S19}
C {devices/lab_pin.sym} 980 440 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 440 0 0 {name=R20 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l58 lab=S19}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l59 lab=S20}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 440 0 0 {name=R21 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 410 0 0 {name=l61 lab=S20}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l62 lab=S21}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 440 0 0 {name=R22 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 410 0 0 {name=l64 lab=S21}
C {devices/lab_pin.sym} 2500 470 0 0 {name=l65 lab=S22}
C {devices/lab_pin.sym} 2480 440 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 440 0 0 {name=R23 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 410 0 0 {name=l67 lab=S22}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l68 lab=S23}
C {devices/lab_pin.sym} 2980 440 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 440 0 0 {name=R24 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 410 0 0 {name=l70 lab=S23}
C {devices/lab_pin.sym} 3500 470 0 0 {name=l71 lab=S24}
C {devices/lab_pin.sym} 3480 440 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 660 0 0 {name=R25 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l73 lab=S24}
C {devices/lab_pin.sym} 0 690 0 0 {name=l74 lab=S25}
C {devices/lab_pin.sym} -20 660 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 660 0 0 {name=R26 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 630 0 0 {name=l76 lab=S25}
C {devices/lab_pin.sym} 500 690 0 0 {name=l77 lab=S26}
C {devices/lab_pin.sym} 480 660 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 660 0 0 {name=R27 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l79 lab=S26}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l80 lab=S27}
C {devices/lab_pin.sym} 980 660 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 660 0 0 {name=R28 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l82 lab=S27}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l83 lab=S28}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 660 0 0 {name=R29 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l85 lab=S28}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l86 lab=S29}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 660 0 0 {name=R30 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l88 lab=S29}
C {devices/lab_pin.sym} 2500 690 0 0 {name=l89 lab=S30}
C {devices/lab_pin.sym} 2480 660 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 660 0 0 {name=R31 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l91 lab=S30}
C {devices/lab_pin.sym} 3000 690 0 0 {name=l92 lab=S31}
C {devices/lab_pin.sym} 2980 660 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 660 0 0 {name=R32 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 630 0 0 {name=l94 lab=S31}
C {devices/lab_pin.sym} 3500 690 0 0 {name=l95 lab=S32}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 880 0 0 {name=R33 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l97 lab=S32}
C {devices/lab_pin.sym} 0 910 0 0 {name=l98 lab=S33}
C {devices/lab_pin.sym} -20 880 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 880 0 0 {name=R34 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 850 0 0 {name=l100 lab=S33}
C {devices/lab_pin.sym} 500 910 0 0 {name=l101 lab=S34}
C {devices/lab_pin.sym} 480 880 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 880 0 0 {name=R35 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l103 lab=S34}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l104 lab=S35}
C {devices/lab_pin.sym} 980 880 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 880 0 0 {name=R36 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l106 lab=S35}
C {devices/lab_pin.sym} 1500 910 0 0 {name=l107 lab=S36}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 880 0 0 {name=R37 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 850 0 0 {name=l109 lab=S36}
C {devices/lab_pin.sym} 2000 910 0 0 {name=l110 lab=S37}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 880 0 0 {name=R38 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 850 0 0 {name=l112 lab=S37}
C {devices/lab_pin.sym} 2500 910 0 0 {name=l113 lab=S38}
C {devices/lab_pin.sym} 2480 880 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 880 0 0 {name=R39 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 850 0 0 {name=l115 lab=S38}
C {devices/lab_pin.sym} 3000 910 0 0 {name=l116 lab=S39}
C {devices/lab_pin.sym} 2980 880 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 880 0 0 {name=R40 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 850 0 0 {name=l118 lab=S39}
C {devices/lab_pin.sym} 3500 910 0 0 {name=l119 lab=S40}
C {devices/lab_pin.sym} 3480 880 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1100 0 0 {name=R41 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l121 lab=S40}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l122 lab=S41}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1100 0 0 {name=R42 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l124 lab=S41}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l125 lab=S42}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1100 0 0 {name=R43 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l127 lab=S42}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l128 lab=S43}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1100 0 0 {name=R44 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l130 lab=S43}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l131 lab=S44}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1100 0 0 {name=R45 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l133 lab=S44}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l134 lab=S45}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1100 0 0 {name=R46 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1070 0 0 {name=l136 lab=S45}
C {devices/lab_pin.sym} 2500 1130 0 0 {name=l137 lab=S46}
C {devices/lab_pin.sym} 2480 1100 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 1100 0 0 {name=R47 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l139 lab=S46}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l140 lab=S47}
C {devices/lab_pin.sym} 2980 1100 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 1100 0 0 {name=R48 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1070 0 0 {name=l142 lab=S47}
C {devices/lab_pin.sym} 3500 1130 0 0 {name=l143 lab=S48}
C {devices/lab_pin.sym} 3480 1100 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1320 0 0 {name=R49 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l145 lab=S48}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l146 lab=S49}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1320 0 0 {name=R50 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1290 0 0 {name=l148 lab=S49}
C {devices/lab_pin.sym} 500 1350 0 0 {name=l149 lab=S50}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1320 0 0 {name=R51 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l151 lab=S50}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l152 lab=S51}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1320 0 0 {name=R52 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1290 0 0 {name=l154 lab=S51}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l155 lab=S52}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1320 0 0 {name=R53 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1290 0 0 {name=l157 lab=S52}
C {devices/lab_pin.sym} 2000 1350 0 0 {name=l158 lab=S53}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1320 0 0 {name=R54 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1290 0 0 {name=l160 lab=S53}
C {devices/lab_pin.sym} 2500 1350 0 0 {name=l161 lab=S54}
C {devices/lab_pin.sym} 2480 1320 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 1320 0 0 {name=R55 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1290 0 0 {name=l163 lab=S54}
C {devices/lab_pin.sym} 3000 1350 0 0 {name=l164 lab=S55}
C {devices/lab_pin.sym} 2980 1320 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 1320 0 0 {name=R56 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1290 0 0 {name=l166 lab=S55}
C {devices/lab_pin.sym} 3500 1350 0 0 {name=l167 lab=S56}
C {devices/lab_pin.sym} 3480 1320 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1540 0 0 {name=R57 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l169 lab=S56}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l170 lab=S57}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1540 0 0 {name=R58 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1510 0 0 {name=l172 lab=S57}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l173 lab=S58}
C {devices/lab_pin.sym} 480 1540 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1540 0 0 {name=R59 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1510 0 0 {name=l175 lab=S58}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l176 lab=S59}
C {devices/lab_pin.sym} 980 1540 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1540 0 0 {name=R60 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1510 0 0 {name=l178 lab=S59}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l179 lab=S60}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1540 0 0 {name=R61 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1510 0 0 {name=l181 lab=S60}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l182 lab=S61}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1540 0 0 {name=R62 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1510 0 0 {name=l184 lab=S61}
C {devices/lab_pin.sym} 2500 1570 0 0 {name=l185 lab=S62}
C {devices/lab_pin.sym} 2480 1540 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 1540 0 0 {name=R63 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1510 0 0 {name=l187 lab=S62}
C {devices/lab_pin.sym} 3000 1570 0 0 {name=l188 lab=S63}
C {devices/lab_pin.sym} 2980 1540 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 1540 0 0 {name=R64 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1510 0 0 {name=l190 lab=S63}
C {devices/lab_pin.sym} 3500 1570 0 0 {name=l191 lab=S64}
C {devices/lab_pin.sym} 3480 1540 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1760 0 0 {name=R65 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l193 lab=S64}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l194 lab=S65}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1760 0 0 {name=R66 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l196 lab=S65}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l197 lab=S66}
C {devices/lab_pin.sym} 480 1760 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1760 0 0 {name=R67 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l199 lab=S66}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l200 lab=S67}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1760 0 0 {name=R68 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l202 lab=S67}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l203 lab=S68}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1760 0 0 {name=R69 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l205 lab=S68}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l206 lab=S69}
C {devices/lab_pin.sym} 1980 1760 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 1760 0 0 {name=R70 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l208 lab=S69}
C {devices/lab_pin.sym} 2500 1790 0 0 {name=l209 lab=S70}
C {devices/lab_pin.sym} 2480 1760 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 1760 0 0 {name=R71 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1730 0 0 {name=l211 lab=S70}
C {devices/lab_pin.sym} 3000 1790 0 0 {name=l212 lab=S71}
C {devices/lab_pin.sym} 2980 1760 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 1760 0 0 {name=R72 L=7.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 1730 0 0 {name=l214 lab=S71}
C {devices/lab_pin.sym} 3500 1790 0 0 {name=l215 lab=BOT}
C {devices/lab_pin.sym} 3480 1760 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l217 lab=BOT}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l218 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l220 lab=VSS}
T {power-down switch, about 2 kOhm on, under 1% of the string} 60 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1980 0 0 {name=CWH m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 500 1950 0 0 {name=l221 lab=TH}
C {devices/lab_pin.sym} 500 2010 0 0 {name=l222 lab=VSS}
T {tap wire to both comparators} 560 1960 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1980 0 0 {name=CWL m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1950 0 0 {name=l223 lab=TL}
C {devices/lab_pin.sym} 1000 2010 0 0 {name=l224 lab=VSS}
T {tap wire to both comparators} 1060 1960 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=BIAS_EN}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=BIAS_ENB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=TH}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=TL}
