v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 4 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BIAS_EN dir=in}
L 4 -80 -40 -60 -40 {}
T {BIAS_EN} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BIAS_ENB dir=in}
L 4 -80 -20 -60 -20 {}
T {BIAS_ENB} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IB_OTA1 dir=out}
L 4 -80 0 -60 0 {}
T {IB_OTA1} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IB_OTA2 dir=out}
L 4 -80 20 -60 20 {}
T {IB_OTA2} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IB_DACREF dir=out}
L 4 -80 40 -60 40 {}
T {IB_DACREF} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IB_CMPH dir=out}
L 4 -80 60 -60 60 {}
T {IB_CMPH} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IB_CMPL dir=out}
L 4 -80 80 -60 80 {}
T {IB_CMPL} -55 74 0 0 0.15 0.15 {}
T {@symname} 0 -120 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -100 0 0 0.2 0.2 {}
