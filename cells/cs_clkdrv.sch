v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four equal chains, one instance per device so that each draws its own mismatch} -160 -420 0 0 0.3 0.3 {}
T {sizes from the clkdrv testbench over the corners and the mismatch run (cells/cs_clkdrv_sweep.py)} -160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP0_1 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l_mp0_1_s lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_mp0_1_g lab=P0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l_mp0_1_d lab=S1_0}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_mp0_1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0_1 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_mn0_1_d lab=S1_0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_mn0_1_g lab=P0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_mn0_1_s lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_mn0_1_b lab=VSS}
T {8/4 for the width spread of the mismatch run, four times the old input load} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP0_2 W=18 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l_mp0_2_s lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_mp0_2_g lab=S1_0}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l_mp0_2_d lab=S2_0}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l_mp0_2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN0_2 W=11.5 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_mn0_2_d lab=S2_0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_mn0_2_g lab=S1_0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l_mn0_2_s lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_mn0_2_b lab=VSS}
T {n11.5 takes S2 down early, which ends the G pulse early (dead time)} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP0_3 W=42 L=0.15 nf=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l_mp0_3_s lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l_mp0_3_g lab=S2_0}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l_mp0_3_d lab=S3_0}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l_mp0_3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN0_3 W=18 L=0.15 nf=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_mn0_3_d lab=S3_0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_mn0_3_g lab=S2_0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_mn0_3_s lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_mn0_3_b lab=VSS}
T {p42 sets the dead time with n11.5, n18 keeps the G rise sharp} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP0_4 W=84 L=0.15 nf=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l_mp0_4_s lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l_mp0_4_g lab=S3_0}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l_mp0_4_d lab=G0}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l_mp0_4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN0_4 W=28 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_mn0_4_d lab=G0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_mn0_4_g lab=S3_0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_mn0_4_s lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_mn0_4_b lab=VSS}
T {p84 for a 50 ps rise into the switch gate and its wire at tt, n28 for the fall} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP1_1 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l_mp1_1_s lab=VDD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l_mp1_1_g lab=P1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l_mp1_1_d lab=S1_1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l_mp1_1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1_1 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l_mn1_1_d lab=S1_1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l_mn1_1_g lab=P1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l_mn1_1_s lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l_mn1_1_b lab=VSS}
T {8/4 for the width spread of the mismatch run, four times the old input load} 40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MP1_2 W=18 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l_mp1_2_s lab=VDD}
C {devices/lab_pin.sym} 180 150 0 0 {name=l_mp1_2_g lab=S1_1}
C {devices/lab_pin.sym} 220 180 0 0 {name=l_mp1_2_d lab=S2_1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l_mp1_2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MN1_2 W=11.5 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l_mn1_2_d lab=S2_1}
C {devices/lab_pin.sym} 180 250 0 0 {name=l_mn1_2_g lab=S1_1}
C {devices/lab_pin.sym} 220 280 0 0 {name=l_mn1_2_s lab=VSS}
C {devices/lab_pin.sym} 220 250 0 0 {name=l_mn1_2_b lab=VSS}
T {n11.5 takes S2 down early, which ends the G pulse early (dead time)} 240 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MP1_3 W=42 L=0.15 nf=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l_mp1_3_s lab=VDD}
C {devices/lab_pin.sym} 380 150 0 0 {name=l_mp1_3_g lab=S2_1}
C {devices/lab_pin.sym} 420 180 0 0 {name=l_mp1_3_d lab=S3_1}
C {devices/lab_pin.sym} 420 150 0 0 {name=l_mp1_3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MN1_3 W=18 L=0.15 nf=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l_mn1_3_d lab=S3_1}
C {devices/lab_pin.sym} 380 250 0 0 {name=l_mn1_3_g lab=S2_1}
C {devices/lab_pin.sym} 420 280 0 0 {name=l_mn1_3_s lab=VSS}
C {devices/lab_pin.sym} 420 250 0 0 {name=l_mn1_3_b lab=VSS}
T {p42 sets the dead time with n11.5, n18 keeps the G rise sharp} 440 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MP1_4 W=84 L=0.15 nf=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l_mp1_4_s lab=VDD}
C {devices/lab_pin.sym} 580 150 0 0 {name=l_mp1_4_g lab=S3_1}
C {devices/lab_pin.sym} 620 180 0 0 {name=l_mp1_4_d lab=G1}
C {devices/lab_pin.sym} 620 150 0 0 {name=l_mp1_4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN1_4 W=28 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l_mn1_4_d lab=G1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l_mn1_4_g lab=S3_1}
C {devices/lab_pin.sym} 620 280 0 0 {name=l_mn1_4_s lab=VSS}
C {devices/lab_pin.sym} 620 250 0 0 {name=l_mn1_4_b lab=VSS}
T {p84 for a 50 ps rise into the switch gate and its wire at tt, n28 for the fall} 640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2_1 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_mp2_1_s lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_mp2_1_g lab=P2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_mp2_1_d lab=S1_2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_mp2_1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN2_1 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l_mn2_1_d lab=S1_2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l_mn2_1_g lab=P2}
C {devices/lab_pin.sym} 20 530 0 0 {name=l_mn2_1_s lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l_mn2_1_b lab=VSS}
T {8/4 for the width spread of the mismatch run, four times the old input load} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP2_2 W=18 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_mp2_2_s lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_mp2_2_g lab=S1_2}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_mp2_2_d lab=S2_2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_mp2_2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN2_2 W=11.5 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l_mn2_2_d lab=S2_2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_mn2_2_g lab=S1_2}
C {devices/lab_pin.sym} 220 530 0 0 {name=l_mn2_2_s lab=VSS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l_mn2_2_b lab=VSS}
T {n11.5 takes S2 down early, which ends the G pulse early (dead time)} 240 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP2_3 W=42 L=0.15 nf=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l_mp2_3_s lab=VDD}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_mp2_3_g lab=S2_2}
C {devices/lab_pin.sym} 420 430 0 0 {name=l_mp2_3_d lab=S3_2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l_mp2_3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN2_3 W=18 L=0.15 nf=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l_mn2_3_d lab=S3_2}
C {devices/lab_pin.sym} 380 500 0 0 {name=l_mn2_3_g lab=S2_2}
C {devices/lab_pin.sym} 420 530 0 0 {name=l_mn2_3_s lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l_mn2_3_b lab=VSS}
T {p42 sets the dead time with n11.5, n18 keeps the G rise sharp} 440 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP2_4 W=84 L=0.15 nf=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l_mp2_4_s lab=VDD}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_mp2_4_g lab=S3_2}
C {devices/lab_pin.sym} 620 430 0 0 {name=l_mp2_4_d lab=G2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l_mp2_4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN2_4 W=28 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l_mn2_4_d lab=G2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l_mn2_4_g lab=S3_2}
C {devices/lab_pin.sym} 620 530 0 0 {name=l_mn2_4_s lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l_mn2_4_b lab=VSS}
T {p84 for a 50 ps rise into the switch gate and its wire at tt, n28 for the fall} 640 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MP3_1 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l_mp3_1_s lab=VDD}
C {devices/lab_pin.sym} -20 650 0 0 {name=l_mp3_1_g lab=P3}
C {devices/lab_pin.sym} 20 680 0 0 {name=l_mp3_1_d lab=S1_3}
C {devices/lab_pin.sym} 20 650 0 0 {name=l_mp3_1_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MN3_1 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l_mn3_1_d lab=S1_3}
C {devices/lab_pin.sym} -20 750 0 0 {name=l_mn3_1_g lab=P3}
C {devices/lab_pin.sym} 20 780 0 0 {name=l_mn3_1_s lab=VSS}
C {devices/lab_pin.sym} 20 750 0 0 {name=l_mn3_1_b lab=VSS}
T {8/4 for the width spread of the mismatch run, four times the old input load} 40 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 650 0 0 {name=MP3_2 W=18 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 620 0 0 {name=l_mp3_2_s lab=VDD}
C {devices/lab_pin.sym} 180 650 0 0 {name=l_mp3_2_g lab=S1_3}
C {devices/lab_pin.sym} 220 680 0 0 {name=l_mp3_2_d lab=S2_3}
C {devices/lab_pin.sym} 220 650 0 0 {name=l_mp3_2_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=MN3_2 W=11.5 L=0.15 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 720 0 0 {name=l_mn3_2_d lab=S2_3}
C {devices/lab_pin.sym} 180 750 0 0 {name=l_mn3_2_g lab=S1_3}
C {devices/lab_pin.sym} 220 780 0 0 {name=l_mn3_2_s lab=VSS}
C {devices/lab_pin.sym} 220 750 0 0 {name=l_mn3_2_b lab=VSS}
T {n11.5 takes S2 down early, which ends the G pulse early (dead time)} 240 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MP3_3 W=42 L=0.15 nf=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 0 {name=l_mp3_3_s lab=VDD}
C {devices/lab_pin.sym} 380 650 0 0 {name=l_mp3_3_g lab=S2_3}
C {devices/lab_pin.sym} 420 680 0 0 {name=l_mp3_3_d lab=S3_3}
C {devices/lab_pin.sym} 420 650 0 0 {name=l_mp3_3_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MN3_3 W=18 L=0.15 nf=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l_mn3_3_d lab=S3_3}
C {devices/lab_pin.sym} 380 750 0 0 {name=l_mn3_3_g lab=S2_3}
C {devices/lab_pin.sym} 420 780 0 0 {name=l_mn3_3_s lab=VSS}
C {devices/lab_pin.sym} 420 750 0 0 {name=l_mn3_3_b lab=VSS}
T {p42 sets the dead time with n11.5, n18 keeps the G rise sharp} 440 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=MP3_4 W=84 L=0.15 nf=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 0 {name=l_mp3_4_s lab=VDD}
C {devices/lab_pin.sym} 580 650 0 0 {name=l_mp3_4_g lab=S3_3}
C {devices/lab_pin.sym} 620 680 0 0 {name=l_mp3_4_d lab=G3}
C {devices/lab_pin.sym} 620 650 0 0 {name=l_mp3_4_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MN3_4 W=28 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l_mn3_4_d lab=G3}
C {devices/lab_pin.sym} 580 750 0 0 {name=l_mn3_4_g lab=S3_3}
C {devices/lab_pin.sym} 620 780 0 0 {name=l_mn3_4_s lab=VSS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l_mn3_4_b lab=VSS}
T {p84 for a 50 ps rise into the switch gate and its wire at tt, n28 for the fall} 640 790 0 0 0.15 0.15 {}
C {devices/ipin.sym} -240 -300 0 0 {name=p1 lab=P0}
C {devices/ipin.sym} -240 -280 0 0 {name=p2 lab=P1}
C {devices/ipin.sym} -240 -260 0 0 {name=p3 lab=P2}
C {devices/ipin.sym} -240 -240 0 0 {name=p4 lab=P3}
C {devices/opin.sym} -240 -220 0 0 {name=p5 lab=G0}
C {devices/opin.sym} -240 -200 0 0 {name=p6 lab=G1}
C {devices/opin.sym} -240 -180 0 0 {name=p7 lab=G2}
C {devices/opin.sym} -240 -160 0 0 {name=p8 lab=G3}
C {devices/iopin.sym} -240 -140 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -240 -120 0 0 {name=p10 lab=VSS}
