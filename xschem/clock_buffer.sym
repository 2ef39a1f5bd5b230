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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
L 4 -120 40 -80 40 {}
T {CLK} -75 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
L 4 -120 60 -80 60 {}
T {EN} -75 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=CLKG dir=out}
L 4 80 0 120 0 {}
T {CLKG} 75 -6 0 1 0.15 0.15 {}
T {@symname} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -35 0 0 0.2 0.2 {}
