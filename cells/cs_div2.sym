v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=CLKP dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CLKN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=ENO dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=P0 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=P1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=P2 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=P3 dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -40 -140 0 0 0.2 0.2 {}
T {CLKP} -70 -105 0 0 0.15 0.15 {}
T {CLKN} -70 -65 0 0 0.15 0.15 {}
T {EN} -70 -25 0 0 0.15 0.15 {}
T {ENO} 45 -105 0 0 0.15 0.15 {}
T {P0} 55 -65 0 0 0.15 0.15 {}
T {P1} 55 -25 0 0 0.15 0.15 {}
T {P2} 55 15 0 0 0.15 0.15 {}
T {P3} 55 55 0 0 0.15 0.15 {}
T {VDD} -70 55 0 0 0.15 0.15 {}
T {VSS} -70 95 0 0 0.15 0.15 {}
