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
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=HOLD dir=in}
L 4 -100 40 -80 40 {}
T {HOLD} -75 35 0 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=HOLDB dir=in}
L 4 100 0 80 0 {}
T {HOLDB} 75 -5 0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=A dir=inout}
L 4 100 20 80 20 {}
T {A} 75 15 0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=B dir=inout}
L 4 100 40 80 40 {}
T {B} 75 35 0 0 1 0.15 0.15 {}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -35 0 0 0.2 0.2 {}
