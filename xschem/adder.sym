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
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSS dir=inout}
L 4 -120 0 -80 0 {}
T {VSS} -75 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VCM dir=in}
L 4 -120 20 -80 20 {}
T {VCM} -75 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=X1P dir=in}
L 4 -120 40 -80 40 {}
T {X1P} -75 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=X1N dir=in}
L 4 -120 60 -80 60 {}
T {X1N} -75 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=X2P dir=in}
L 4 -120 80 -80 80 {}
T {X2P} -75 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=X2N dir=in}
L 4 -120 100 -80 100 {}
T {X2N} -75 94 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=YP dir=out}
L 4 80 0 120 0 {}
T {YP} 75 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=YN dir=out}
L 4 80 20 120 20 {}
T {YN} 75 14 0 1 0.15 0.15 {}
T {@symname} 0 145 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -35 0 0 0.2 0.2 {}
