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
B 5 -82.5 -82.5 -77.5 -77.5 {name=B0 dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=B1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B2 dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=B3 dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=ANT dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=RANGE dir=in}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
T {B0} -70 -85 0 0 0.15 0.15 {}
T {B1} -70 -45 0 0 0.15 0.15 {}
T {B2} -70 -5 0 0 0.15 0.15 {}
T {B3} -70 35 0 0 0.15 0.15 {}
T {ANT} 50 -85 0 0 0.15 0.15 {}
T {RANGE} 40 -45 0 0 0.15 0.15 {}
T {VDD} 50 35 0 0 0.15 0.15 {}
T {VSS} 50 75 0 0 0.15 0.15 {}
