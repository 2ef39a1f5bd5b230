v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MNP1 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {NAND pull-up, lvt for ss_cold, L=1 keeps ff_hot leakage near 1 nA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MNP2 W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
T {NAND pull-up on EN} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=CLKB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=SN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {CLK nearest the output for speed} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=SN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {EN at the rail, so the stack node stays low in power-down} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MI1P W=0.84 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 lab=CLK1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=CLKB}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
T {first inverter, small load on the NAND} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=CLK1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=CLKB}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
T {first inverter} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MI2P W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=CLK2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=CLK1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=VDD}
T {second inverter, taper of about 2.5} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MI2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 0 {name=l29 lab=CLK2}
C {devices/lab_pin.sym} 480 220 0 0 {name=l30 lab=CLK1}
C {devices/lab_pin.sym} 520 250 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 220 0 0 {name=l32 lab=VSS}
T {second inverter} 560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 220 0 0 {name=MI3P W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l33 lab=CLKG}
C {devices/lab_pin.sym} 980 220 0 0 {name=l34 lab=CLK2}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l36 lab=VDD}
T {output stage for 30 fF, long lvt PMOS needs the width} 1060 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MI3N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l37 lab=CLKG}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l38 lab=CLK2}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l40 lab=VSS}
T {output stage} 1560 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 220 0 0 {name=CWCLKB m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2000 190 0 0 {name=l41 lab=CLKB}
C {devices/lab_pin.sym} 2000 250 0 0 {name=l42 lab=VSS}
T {wire estimate} 2060 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 220 0 0 {name=CWCLK1 m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l43 lab=CLK1}
C {devices/lab_pin.sym} 2500 250 0 0 {name=l44 lab=VSS}
T {wire estimate} 2560 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=CWCLK2 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 0 410 0 0 {name=l45 lab=CLK2}
C {devices/lab_pin.sym} 0 470 0 0 {name=l46 lab=VSS}
T {wire estimate} 60 420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=CLKG}
