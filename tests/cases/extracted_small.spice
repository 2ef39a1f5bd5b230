* small core, extracted by Magic
.subckt small VDD VSS INP OUT TAIL
X0 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2
X1 TAIL INP OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=3.625 pd=25.58 as=0.9 ps=7 w=12.5 l=2
X2 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=1.8125 ps=12.79 w=12.5 l=2
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=34.4404 ps=255.5 w=10 l=20
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X5 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2
X6 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=1
X7 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2
X8 net_1 net_2 VSS sky130_fd_pr__res_high_po_0p35 l=26.1
Cw0 INP OUT 1.88094e-15
Cw1 OUT VSS 2.5f
.ends small
