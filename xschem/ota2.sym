v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=BIAS_EN dir=in}
L 4 -100 40 -80 40 {}
T {BIAS_EN} -75 35 0 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BIAS_ENB dir=in}
L 4 -100 60 -80 60 {}
T {BIAS_ENB} -75 55 0 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IBIAS dir=inout}
L 4 -100 80 -80 80 {}
T {IBIAS} -75 75 0 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCM dir=in}
L 4 100 0 80 0 {}
T {VCM} 75 -5 0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=INP dir=in}
L 4 100 20 80 20 {}
T {INP} 75 15 0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=INN dir=in}
L 4 100 40 80 40 {}
T {INN} 75 35 0 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=OUTP dir=out}
L 4 100 60 80 60 {}
T {OUTP} 75 55 0 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=OUTN dir=out}
L 4 100 80 80 80 {}
T {OUTN} 75 75 0 0 1 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -35 0 0 0.2 0.2 {}
