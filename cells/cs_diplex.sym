v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=COM dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=TX dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=RX dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -25 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {COM} -70 -5 0 0 0.15 0.15 {}
T {TX} 55 -45 0 0 0.15 0.15 {}
T {RX} 55 -5 0 0 0.15 0.15 {}
T {VSS} -10 40 0 0 0.15 0.15 {}
