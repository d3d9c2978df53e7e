v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by cells/cs_qnet_draw.py: change the factors there and run make qnet-schematic} -400 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p0 lab=B0}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=B1}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=B2}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=B3}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=ANT}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=RANGE}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=VSS}
T {RANGE decode} -400 -200 0 0 0.3 0.3 {}
T {rangeb turns the band switches on in the low band} -400 -170 0 0 0.2 0.2 {}
T {rng holds both terminals of every off switch at VDD in the high band} -400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MRN1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l1 lab=rangeb}
C {devices/lab_pin.sym} -320 0 0 0 {name=l2 lab=RANGE}
C {devices/lab_pin.sym} -280 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MRP1 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l6 lab=RANGE}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l7 lab=rangeb}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=MRN2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -30 0 0 {name=l9 lab=rng}
C {devices/lab_pin.sym} -170 0 0 0 {name=l10 lab=rangeb}
C {devices/lab_pin.sym} -130 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -130 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -100 0 0 {name=MRP2 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -130 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -170 -100 0 0 {name=l14 lab=rangeb}
C {devices/lab_pin.sym} -130 -70 0 0 {name=l15 lab=rng}
C {devices/lab_pin.sym} -130 -100 0 0 {name=l16 lab=VDD}
T {Branch 0, +135 degrees: two high-pass sections} 0 -300 0 0 0.3 0.3 {}
T {each switch node has the same 71.6 nH to VSS, which returns the IF current} 0 -270 0 0 0.2 0.2 {}
C {ind_q10.sym} 0 -150 0 0 {name=L0 l=71.6n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l17 lab=B0}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -150 0 0 {name=C0A model=cap_mim_m3_1 W=24.43 L=24.43 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 150 -180 0 0 {name=l19 lab=B0}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l20 lab=m0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -150 0 0 {name=C0AA model=cap_mim_m3_1 W=25.13 L=25.13 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l21 lab=B0}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l22 lab=x0A}
C {sky130_fd_pr/nfet_01v8.sym} 330 -40 0 0 {name=M0A W=310 L=0.15 nf=62 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l23 lab=x0A}
C {devices/lab_pin.sym} 310 -40 0 0 {name=l24 lab=rangeb}
C {devices/lab_pin.sym} 350 -10 0 0 {name=l25 lab=y0A}
C {devices/lab_pin.sym} 350 -40 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 70 0 0 {name=C0AB model=cap_mim_m3_1 W=25.13 L=25.13 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 350 40 0 0 {name=l27 lab=y0A}
C {devices/lab_pin.sym} 350 100 0 0 {name=l28 lab=m0}
C {sky130_fd_pr/res_high_po.sym} 490 -70 0 0 {name=R0AX W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 490 -100 0 0 {name=l29 lab=x0A}
C {devices/lab_pin.sym} 490 -40 0 0 {name=l30 lab=rng}
C {devices/lab_pin.sym} 470 -70 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 490 50 0 0 {name=R0AY W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 490 20 0 0 {name=l32 lab=y0A}
C {devices/lab_pin.sym} 490 80 0 0 {name=l33 lab=rng}
C {devices/lab_pin.sym} 470 50 0 0 {name=l34 lab=VSS}
C {ind_q10.sym} 0 300 0 0 {name=L0M l=35.8n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l35 lab=m0}
C {devices/lab_pin.sym} 0 330 0 0 {name=l36 lab=VSS}
T {mid shunt arm} 20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=C0B model=cap_mim_m3_1 W=24.43 L=24.43 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l37 lab=m0}
C {devices/lab_pin.sym} 150 330 0 0 {name=l38 lab=st}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 300 0 0 {name=C0BA model=cap_mim_m3_1 W=25.13 L=25.13 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 350 270 0 0 {name=l39 lab=m0}
C {devices/lab_pin.sym} 350 330 0 0 {name=l40 lab=x0B}
C {sky130_fd_pr/nfet_01v8.sym} 330 410 0 0 {name=M0B W=310 L=0.15 nf=62 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 380 0 0 {name=l41 lab=x0B}
C {devices/lab_pin.sym} 310 410 0 0 {name=l42 lab=rangeb}
C {devices/lab_pin.sym} 350 440 0 0 {name=l43 lab=y0B}
C {devices/lab_pin.sym} 350 410 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 520 0 0 {name=C0BB model=cap_mim_m3_1 W=25.13 L=25.13 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 350 490 0 0 {name=l45 lab=y0B}
C {devices/lab_pin.sym} 350 550 0 0 {name=l46 lab=st}
C {sky130_fd_pr/res_high_po.sym} 490 380 0 0 {name=R0BX W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 490 350 0 0 {name=l47 lab=x0B}
C {devices/lab_pin.sym} 490 410 0 0 {name=l48 lab=rng}
C {devices/lab_pin.sym} 470 380 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 490 500 0 0 {name=R0BY W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 490 470 0 0 {name=l50 lab=y0B}
C {devices/lab_pin.sym} 490 530 0 0 {name=l51 lab=rng}
C {devices/lab_pin.sym} 470 500 0 0 {name=l52 lab=VSS}
T {Branch 1, +45 degrees: high-pass} 700 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 700 -150 0 0 {name=L1 l=71.6n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l53 lab=B1}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -150 0 0 {name=C1 model=cap_mim_m3_1 W=10.44 L=10.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -180 0 0 {name=l55 lab=B1}
C {devices/lab_pin.sym} 850 -120 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -150 0 0 {name=C1L model=cap_mim_m3_1 W=22.15 L=22.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -180 0 0 {name=l57 lab=B1}
C {devices/lab_pin.sym} 1050 -120 0 0 {name=l58 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -40 0 0 {name=M1 W=160 L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -70 0 0 {name=l59 lab=x1}
C {devices/lab_pin.sym} 1010 -40 0 0 {name=l60 lab=rangeb}
C {devices/lab_pin.sym} 1050 -10 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1050 -40 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1190 -70 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1190 -100 0 0 {name=l63 lab=x1}
C {devices/lab_pin.sym} 1190 -40 0 0 {name=l64 lab=rng}
C {devices/lab_pin.sym} 1170 -70 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 300 0 0 {name=C1S model=cap_mim_m3_1 W=27.95 L=27.95 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 850 270 0 0 {name=l66 lab=B1}
C {devices/lab_pin.sym} 850 330 0 0 {name=l67 lab=st}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 300 0 0 {name=C1SA model=cap_mim_m3_1 W=28.74 L=28.74 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1050 270 0 0 {name=l68 lab=B1}
C {devices/lab_pin.sym} 1050 330 0 0 {name=l69 lab=x1S}
C {sky130_fd_pr/nfet_01v8.sym} 1030 410 0 0 {name=M1S W=400 L=0.15 nf=80 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 380 0 0 {name=l70 lab=x1S}
C {devices/lab_pin.sym} 1010 410 0 0 {name=l71 lab=rangeb}
C {devices/lab_pin.sym} 1050 440 0 0 {name=l72 lab=y1S}
C {devices/lab_pin.sym} 1050 410 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 520 0 0 {name=C1SB model=cap_mim_m3_1 W=28.74 L=28.74 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1050 490 0 0 {name=l74 lab=y1S}
C {devices/lab_pin.sym} 1050 550 0 0 {name=l75 lab=st}
C {sky130_fd_pr/res_high_po.sym} 1190 380 0 0 {name=R1SX W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1190 350 0 0 {name=l76 lab=x1S}
C {devices/lab_pin.sym} 1190 410 0 0 {name=l77 lab=rng}
C {devices/lab_pin.sym} 1170 380 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1190 500 0 0 {name=R1SY W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1190 470 0 0 {name=l79 lab=y1S}
C {devices/lab_pin.sym} 1190 530 0 0 {name=l80 lab=rng}
C {devices/lab_pin.sym} 1170 500 0 0 {name=l81 lab=VSS}
T {Branch 2, -45 degrees: low-pass} 1400 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 1400 -150 0 0 {name=L2 l=71.6n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l82 lab=B2}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 -150 0 0 {name=C2 model=cap_mim_m3_1 W=21.72 L=21.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -180 0 0 {name=l84 lab=B2}
C {devices/lab_pin.sym} 1550 -120 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 -150 0 0 {name=C2L model=cap_mim_m3_1 W=26.43 L=26.43 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -180 0 0 {name=l86 lab=B2}
C {devices/lab_pin.sym} 1750 -120 0 0 {name=l87 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 1730 -40 0 0 {name=M2 W=680 L=0.15 nf=136 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -70 0 0 {name=l88 lab=x2}
C {devices/lab_pin.sym} 1710 -40 0 0 {name=l89 lab=rangeb}
C {devices/lab_pin.sym} 1750 -10 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1750 -40 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1890 -70 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1890 -100 0 0 {name=l92 lab=x2}
C {devices/lab_pin.sym} 1890 -40 0 0 {name=l93 lab=rng}
C {devices/lab_pin.sym} 1870 -70 0 0 {name=l94 lab=VSS}
C {ind_q10.sym} 1400 300 0 0 {name=L2S l=33.8n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l95 lab=B2}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l96 lab=st}
T {series arm} 1420 290 0 0 0.2 0.2 {}
T {Branch 3, -135 degrees: two low-pass sections} 2100 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 2100 -150 0 0 {name=L3 l=71.6n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -180 0 0 {name=l97 lab=B3}
C {devices/lab_pin.sym} 2100 -120 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -150 0 0 {name=C3 model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 -180 0 0 {name=l99 lab=B3}
C {devices/lab_pin.sym} 2250 -120 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -150 0 0 {name=C3L model=cap_mim_m3_1 W=29.38 L=29.38 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2450 -180 0 0 {name=l101 lab=B3}
C {devices/lab_pin.sym} 2450 -120 0 0 {name=l102 lab=x3}
C {sky130_fd_pr/nfet_01v8.sym} 2430 -40 0 0 {name=M3 W=840 L=0.15 nf=168 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2450 -70 0 0 {name=l103 lab=x3}
C {devices/lab_pin.sym} 2410 -40 0 0 {name=l104 lab=rangeb}
C {devices/lab_pin.sym} 2450 -10 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2450 -40 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2590 -70 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2590 -100 0 0 {name=l107 lab=x3}
C {devices/lab_pin.sym} 2590 -40 0 0 {name=l108 lab=rng}
C {devices/lab_pin.sym} 2570 -70 0 0 {name=l109 lab=VSS}
C {ind_q10.sym} 2100 300 0 0 {name=L3A l=44.2n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l110 lab=B3}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l111 lab=m3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 300 0 0 {name=C3M model=cap_mim_m3_1 W=24.15 L=24.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 270 0 0 {name=l112 lab=m3}
C {devices/lab_pin.sym} 2250 330 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 300 0 0 {name=C3ML model=cap_mim_m3_1 W=29.38 L=29.38 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2450 270 0 0 {name=l114 lab=m3}
C {devices/lab_pin.sym} 2450 330 0 0 {name=l115 lab=x3M}
C {sky130_fd_pr/nfet_01v8.sym} 2430 410 0 0 {name=M3M W=840 L=0.15 nf=168 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2450 380 0 0 {name=l116 lab=x3M}
C {devices/lab_pin.sym} 2410 410 0 0 {name=l117 lab=rangeb}
C {devices/lab_pin.sym} 2450 440 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 2450 410 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2590 380 0 0 {name=R3M W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2590 350 0 0 {name=l120 lab=x3M}
C {devices/lab_pin.sym} 2590 410 0 0 {name=l121 lab=rng}
C {devices/lab_pin.sym} 2570 380 0 0 {name=l122 lab=VSS}
C {ind_q10.sym} 2100 750 0 0 {name=L3B l=44.2n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l123 lab=m3}
C {devices/lab_pin.sym} 2100 780 0 0 {name=l124 lab=st}
T {Star, trap and antenna section} 2800 -300 0 0 0.3 0.3 {}
T {the star-side arms of the four branches cancel, so only the match to ANT sits here} 2800 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -150 0 0 {name=CST model=cap_mim_m3_1 W=19.00 L=19.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -180 0 0 {name=l125 lab=st}
C {devices/lab_pin.sym} 2950 -120 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -150 0 0 {name=CSTL model=cap_mim_m3_1 W=21.49 L=21.49 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3150 -180 0 0 {name=l127 lab=st}
C {devices/lab_pin.sym} 3150 -120 0 0 {name=l128 lab=xST}
C {sky130_fd_pr/nfet_01v8.sym} 3130 -40 0 0 {name=MST W=150 L=0.15 nf=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3150 -70 0 0 {name=l129 lab=xST}
C {devices/lab_pin.sym} 3110 -40 0 0 {name=l130 lab=rangeb}
C {devices/lab_pin.sym} 3150 -10 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3150 -40 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3290 -70 0 0 {name=RST W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3290 -100 0 0 {name=l133 lab=xST}
C {devices/lab_pin.sym} 3290 -40 0 0 {name=l134 lab=rng}
C {devices/lab_pin.sym} 3270 -70 0 0 {name=l135 lab=VSS}
C {ind_q10.sym} 2800 300 0 0 {name=LTR l=15.4n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l136 lab=st}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l137 lab=trm}
T {trap near f0 + fM (high band) and f0 + 2 fM (low band)} 2820 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 300 0 0 {name=CTR model=cap_mim_m3_1 W=15.56 L=15.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 270 0 0 {name=l138 lab=trm}
C {devices/lab_pin.sym} 2950 330 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 300 0 0 {name=CTRL model=cap_mim_m3_1 W=16.97 L=16.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3150 270 0 0 {name=l140 lab=trm}
C {devices/lab_pin.sym} 3150 330 0 0 {name=l141 lab=xTR}
C {sky130_fd_pr/nfet_01v8.sym} 3130 410 0 0 {name=MTR W=100 L=0.15 nf=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3150 380 0 0 {name=l142 lab=xTR}
C {devices/lab_pin.sym} 3110 410 0 0 {name=l143 lab=rangeb}
C {devices/lab_pin.sym} 3150 440 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 3150 410 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3290 380 0 0 {name=RTR W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3290 350 0 0 {name=l146 lab=xTR}
C {devices/lab_pin.sym} 3290 410 0 0 {name=l147 lab=rng}
C {devices/lab_pin.sym} 3270 380 0 0 {name=l148 lab=VSS}
C {ind_q10.sym} 2800 750 0 0 {name=LA l=4.99n fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2800 720 0 0 {name=l149 lab=st}
C {devices/lab_pin.sym} 2800 780 0 0 {name=l150 lab=ANT}
T {star to 50 ohm} 2820 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 750 0 0 {name=CAN model=cap_mim_m3_1 W=21.81 L=21.81 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 720 0 0 {name=l151 lab=ANT}
C {devices/lab_pin.sym} 2950 780 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 750 0 0 {name=CANL model=cap_mim_m3_1 W=28.99 L=28.99 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3150 720 0 0 {name=l153 lab=ANT}
C {devices/lab_pin.sym} 3150 780 0 0 {name=l154 lab=xAN}
C {sky130_fd_pr/nfet_01v8.sym} 3130 860 0 0 {name=MAN W=1090 L=0.15 nf=218 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3150 830 0 0 {name=l155 lab=xAN}
C {devices/lab_pin.sym} 3110 860 0 0 {name=l156 lab=rangeb}
C {devices/lab_pin.sym} 3150 890 0 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 3150 860 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3290 830 0 0 {name=RAN W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3290 800 0 0 {name=l159 lab=xAN}
C {devices/lab_pin.sym} 3290 860 0 0 {name=l160 lab=rng}
C {devices/lab_pin.sym} 3270 830 0 0 {name=l161 lab=VSS}
