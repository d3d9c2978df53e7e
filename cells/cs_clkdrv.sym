v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=P0 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=P2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=P3 dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=G0 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=G1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=G3 dir=out}
B 5 -82.5 77.5 -77.5 82.5 {name=VDD dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
T {P0} -70 -85 0 0 0.15 0.15 {}
T {P1} -70 -45 0 0 0.15 0.15 {}
T {P2} -70 -5 0 0 0.15 0.15 {}
T {P3} -70 35 0 0 0.15 0.15 {}
T {G0} 55 -85 0 0 0.15 0.15 {}
T {G1} 55 -45 0 0 0.15 0.15 {}
T {G2} 55 -5 0 0 0.15 0.15 {}
T {G3} 55 35 0 0 0.15 0.15 {}
T {VDD} -70 75 0 0 0.15 0.15 {}
T {VSS} 50 75 0 0 0.15 0.15 {}
