v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TX high-pass} -20 -420 0 0 0.3 0.3 {}
T {6 x 30 um: 10.9 pF, 730 ohm at the 20 MHz IF (30 um is the largest MIM)} 60 -330 0 0 0.2 0.2 {}
T {33 nH: 160 ohm at 780 MHz, so its loss at Q = 10 stays under 0.2 dB} 60 -210 0 0 0.2 0.2 {}
T {RX low-pass} -20 -100 0 0 0.3 0.3 {}
T {82 nH: 400 ohm or more at COM across the TX band} 60 -10 0 0 0.2 0.2 {}
T {28 x 30 um: 51 pF, 36 dB at 380 MHz with the caps 12 % low} 60 110 0 0 0.2 0.2 {}
T {68 nH: third pole, for margin at the cap corners} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -320 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 0 -350 0 0 {name=lc1t lab=COM}
C {devices/lab_pin.sym} 0 -290 0 0 {name=lc1b lab=txs}
T {3 nH: about +j34 ohm at 1.8 GHz. Against 4 to 6 nH it lowers IL at ss_hot by up to 0.2 dB (low) and 0.7 dB (high) and dissipates least (benches/diplex.sp), for 0.04 dB of low-band CL at tt (duplex runs with network B, the rw_* estimate and the extracted core, design notes)} 260 -330 0 0 0.2 0.2 {}
C {ind_q10.sym} 200 -320 0 0 {name=L4 l=3n fa=780e6 fb=1900e6 spiceprefix=X}
C {devices/lab_pin.sym} 200 -350 0 0 {name=ll4a lab=txs}
C {devices/lab_pin.sym} 200 -290 0 0 {name=ll4b lab=TX}
C {ind_q10.sym} 0 -200 0 0 {name=L1 l=33n fa=780e6 fb=1900e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=ll1a lab=TX}
C {devices/lab_pin.sym} 0 -170 0 0 {name=ll1b lab=VSS}
C {ind_q10.sym} 0 0 0 0 {name=L2 l=82n fa=20e6 fb=1900e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=ll2a lab=COM}
C {devices/lab_pin.sym} 0 30 0 0 {name=ll2b lab=MID}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=28 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 0 {name=lc2t lab=MID}
C {devices/lab_pin.sym} 0 150 0 0 {name=lc2b lab=VSS}
C {ind_q10.sym} 0 240 0 0 {name=L3 l=68n fa=20e6 fb=1900e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=ll3a lab=MID}
C {devices/lab_pin.sym} 0 270 0 0 {name=ll3b lab=RX}
C {devices/iopin.sym} -300 -320 0 0 {name=p1 lab=COM}
C {devices/ipin.sym} -300 -300 0 0 {name=p2 lab=TX}
C {devices/opin.sym} -300 -280 0 0 {name=p3 lab=RX}
C {devices/iopin.sym} -300 -260 0 0 {name=p4 lab=VSS}
