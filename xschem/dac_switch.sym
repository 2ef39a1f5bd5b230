v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
L 4 -80 -100 -60 -100 {}
T {VDD} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
T {VSS} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=H dir=in}
L 4 -80 -60 -60 -60 {}
T {H} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=HB dir=in}
L 4 -80 -40 -60 -40 {}
T {HB} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=L dir=in}
L 4 -80 -20 -60 -20 {}
T {L} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=LB dir=in}
L 4 -80 0 -60 0 {}
T {LB} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IP dir=in}
L 4 -80 20 -60 20 {}
T {IP} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IN dir=in}
L 4 -80 40 -60 40 {}
T {IN} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SUMP dir=inout}
L 4 -80 60 -60 60 {}
T {SUMP} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SUMN dir=inout}
L 4 -80 80 -60 80 {}
T {SUMN} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=DUMP dir=inout}
L 4 -80 100 -60 100 {}
T {DUMP} -55 94 0 0 0.15 0.15 {}
T {@symname} 0 -140 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -120 0 0 0.2 0.2 {}
