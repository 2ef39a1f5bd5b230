v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VDD dir=inout}
L 4 -80 -90 -60 -90 {}
T {VDD} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VSS dir=inout}
L 4 -80 -70 -60 -70 {}
T {VSS} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=BIAS_EN dir=in}
L 4 -80 -50 -60 -50 {}
T {BIAS_EN} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=BIAS_ENB dir=in}
L 4 -80 -30 -60 -30 {}
T {BIAS_ENB} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IBIAS dir=in}
L 4 -80 -10 -60 -10 {}
T {IBIAS} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VREF dir=in}
L 4 -80 10 -60 10 {}
T {VREF} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VGP dir=out}
L 4 -80 30 -60 30 {}
T {VGP} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VCP dir=out}
L 4 -80 50 -60 50 {}
T {VCP} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VCN dir=out}
L 4 -80 70 -60 70 {}
T {VCN} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=REFD dir=inout}
L 4 -80 90 -60 90 {}
T {REFD} -55 84 0 0 0.15 0.15 {}
T {@symname} 0 -130 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -110 0 0 0.2 0.2 {}
