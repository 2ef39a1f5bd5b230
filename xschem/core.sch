v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first OTA and the DAC unit sources, the block that is drawn} 0 -300 0 0 0.3 0.3 {}
C {ota1.sym} 0 0 0 0 {name=xota}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=BIAS_EN}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=BIAS_ENB}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 lab=VCM}
C {devices/lab_pin.sym} 100 20 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 100 40 0 0 {name=l8 lab=INN}
C {devices/lab_pin.sym} 100 60 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 100 80 0 0 {name=l10 lab=OUTN}
C {dac_units.sym} 500 0 0 0 {name=xunits}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l13 lab=BIAS_EN}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l14 lab=BIAS_ENB}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l15 lab=VGP}
C {devices/lab_pin.sym} 420 10 0 0 {name=l16 lab=VCP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=VCN}
C {devices/lab_pin.sym} 420 50 0 0 {name=l18 lab=REFD}
C {devices/lab_pin.sym} 420 70 0 0 {name=l19 lab=IP}
C {devices/lab_pin.sym} 420 90 0 0 {name=l20 lab=IN}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -250 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -250 0 0 {name=p3 lab=BIAS_EN}
C {devices/ipin.sym} -40 -250 0 0 {name=p4 lab=BIAS_ENB}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -280 -220 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -160 -220 0 0 {name=p7 lab=INP}
C {devices/ipin.sym} -40 -220 0 0 {name=p8 lab=INN}
C {devices/opin.sym} -400 -190 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -280 -190 0 0 {name=p10 lab=OUTN}
C {devices/ipin.sym} -160 -190 0 0 {name=p11 lab=VGP}
C {devices/ipin.sym} -40 -190 0 0 {name=p12 lab=VCP}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=VCN}
C {devices/opin.sym} -280 -160 0 0 {name=p14 lab=REFD}
C {devices/opin.sym} -160 -160 0 0 {name=p15 lab=IP}
C {devices/opin.sym} -40 -160 0 0 {name=p16 lab=IN}
