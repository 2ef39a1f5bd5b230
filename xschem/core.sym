v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 320 {}
L 4 60 320 -60 320 {}
L 4 -60 320 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=BIAS_EN dir=in}
L 4 -80 40 -60 40 {}
T {BIAS_EN} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=BIAS_ENB dir=in}
L 4 -80 60 -60 60 {}
T {BIAS_ENB} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IBIAS dir=inout}
L 4 -80 80 -60 80 {}
T {IBIAS} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VCM dir=in}
L 4 -80 100 -60 100 {}
T {VCM} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=INP dir=in}
L 4 -80 120 -60 120 {}
T {INP} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=INN dir=in}
L 4 -80 140 -60 140 {}
T {INN} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=OUTP dir=out}
L 4 -80 160 -60 160 {}
T {OUTP} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=OUTN dir=out}
L 4 -80 180 -60 180 {}
T {OUTN} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VGP dir=in}
L 4 -80 200 -60 200 {}
T {VGP} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VCP dir=in}
L 4 -80 220 -60 220 {}
T {VCP} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=VCN dir=in}
L 4 -80 240 -60 240 {}
T {VCN} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=REFD dir=out}
L 4 -80 260 -60 260 {}
T {REFD} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=IP dir=out}
L 4 -80 280 -60 280 {}
T {IP} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=IN dir=out}
L 4 -80 300 -60 300 {}
T {IN} -55 294 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
