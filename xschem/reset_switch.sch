v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=HOLD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {lvt: on at 1.62 V with the source at 0.9 V} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=HOLDB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {lvt: pfet_01v8 is off at 0.9 V at ss_cold; small for charge and leakage} 240 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 0 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=HOLD}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=HOLDB}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=A}
C {devices/iopin.sym} -400 160 0 0 {name=p6 lab=B}
