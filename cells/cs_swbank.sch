v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four path switches, one instance each so that each draws its own mismatch} -120 -260 0 0 0.3 0.3 {}
T {160 um: about 6 ohm at tt against the 50 ohm COM level; 5 um fingers keep the gate resistance low} -120 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=160 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0d lab=COM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0g lab=G0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0s lab=B0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=160 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1d lab=COM}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1g lab=G1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1s lab=B1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=160 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l2d lab=COM}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2g lab=G2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2s lab=B2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=160 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l3d lab=COM}
C {devices/lab_pin.sym} 580 0 0 0 {name=l3g lab=G3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l3s lab=B3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l3b lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p1 lab=G0}
C {devices/ipin.sym} -200 -140 0 0 {name=p2 lab=G1}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=G2}
C {devices/ipin.sym} -200 -100 0 0 {name=p4 lab=G3}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=COM}
C {devices/iopin.sym} -200 -60 0 0 {name=p6 lab=B0}
C {devices/iopin.sym} -200 -40 0 0 {name=p7 lab=B1}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=B2}
C {devices/iopin.sym} -200 0 0 0 {name=p9 lab=B3}
C {devices/iopin.sym} -200 20 0 0 {name=p10 lab=VSS}
