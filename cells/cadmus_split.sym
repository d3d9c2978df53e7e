v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cadmus_split"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 77.5 -102.5 82.5 -97.5 {name=ANT dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=TX dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RX dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLKP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLKN dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=RANGE dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=EN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=ENO dir=out}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
T {cadmus_split} -50 -5 0 0 0.25 0.25 {}
T {@name} -40 -140 0 0 0.2 0.2 {}
T {ANT} 40 -105 0 0 0.15 0.15 {}
T {TX} -70 -105 0 0 0.15 0.15 {}
T {RX} -70 -65 0 0 0.15 0.15 {}
T {CLKP} -70 -25 0 0 0.15 0.15 {}
T {CLKN} -70 15 0 0 0.15 0.15 {}
T {RANGE} -70 55 0 0 0.15 0.15 {}
T {EN} -70 95 0 0 0.15 0.15 {}
T {ENO} 40 -25 0 0 0.15 0.15 {}
T {VDD} 40 55 0 0 0.15 0.15 {}
T {VSS} 40 95 0 0 0.15 0.15 {}
