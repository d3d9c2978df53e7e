v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable and bias reference} -40 -130 0 0 0.3 0.3 {}
T {E1 and E2 make the internal enable, E3 drives ENO (50 fF)} -40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPE1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 lab=ena}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPE2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 lab=ena}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNE3 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l17 lab=ENO}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 660 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPE3 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=ENO}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPR W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l27 lab=rtop}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=RREF W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l29 lab=rtop}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNR W=4 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNRO W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l39 lab=VSS}
T {RREF about 10 kohm: 77 uA reference at tt. MPR and MNRO cut it and ground nbias with EN low} -40 60 0 0 0.2 0.2 {}
T {mirrors at L = 0.25 keep the nbias gate area small, so the tails are up about 1 ns after the supply} -40 80 0 0 0.2 0.2 {}
T {clock pads and input buffer} -40 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RTP1 W=5.73 L=0.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l40 lab=CLKP}
C {devices/lab_pin.sym} 0 350 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -20 320 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 320 0 0 {name=RTP2 W=5.73 L=0.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 290 0 0 {name=l43 lab=CLKP}
C {devices/lab_pin.sym} 160 350 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 140 320 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 320 0 0 {name=RTN1 W=5.73 L=0.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 290 0 0 {name=l46 lab=CLKN}
C {devices/lab_pin.sym} 320 350 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 300 320 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 320 0 0 {name=RTN2 W=5.73 L=0.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 290 0 0 {name=l49 lab=CLKN}
C {devices/lab_pin.sym} 480 350 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 460 320 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 320 0 0 {name=CCP model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 290 0 0 {name=l52 lab=CLKP}
C {devices/lab_pin.sym} 640 350 0 0 {name=l53 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=CCN model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l54 lab=CLKN}
C {devices/lab_pin.sym} 800 350 0 0 {name=l55 lab=inn}
C {sky130_fd_pr/res_high_po.sym} 960 320 0 0 {name=RBP W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 290 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 960 350 0 0 {name=l57 lab=inp}
C {devices/lab_pin.sym} 940 320 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 320 0 0 {name=RBN W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l60 lab=inn}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=MB1 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l63 lab=inp}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l64 lab=bt}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=MB2 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l66 lab=ck}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l67 lab=inn}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l68 lab=bt}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MBT W=24 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l70 lab=bt}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l71 lab=nbias}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 320 0 0 {name=RB1 W=1 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 290 0 0 {name=l74 lab=btop}
C {devices/lab_pin.sym} 1760 350 0 0 {name=l75 lab=ckb}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1920 320 0 0 {name=RB2 W=1 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l77 lab=btop}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l78 lab=ck}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 320 0 0 {name=RBC W=1 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 290 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l81 lab=btop}
C {devices/lab_pin.sym} 2060 320 0 0 {name=l82 lab=VSS}
T {pad terminations: two 100 ohm poly resistors in parallel per side. CCP, CCN 0.5 pF with 1 kohm to VDD charge in 0.5 ns} -40 380 0 0 0.2 0.2 {}
T {460 uA tail, 1.2 kohm loads for 0.55 V swing. RBC lowers the clock common mode by 0.3 V to give the latch clock pairs headroom} -40 400 0 0 0.2 0.2 {}
T {master latch (I)} -40 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RM1 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 0 670 0 0 {name=l84 lab=i}
C {devices/lab_pin.sym} -20 640 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 640 0 0 {name=RM2 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 610 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 160 670 0 0 {name=l87 lab=ib}
C {devices/lab_pin.sym} 140 640 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 640 0 0 {name=MMD1 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 610 0 0 {name=l89 lab=ib}
C {devices/lab_pin.sym} 300 640 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 340 670 0 0 {name=l91 lab=tsM}
C {devices/lab_pin.sym} 340 640 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=MMD2 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 0 {name=l93 lab=i}
C {devices/lab_pin.sym} 460 640 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 500 670 0 0 {name=l95 lab=tsM}
C {devices/lab_pin.sym} 500 640 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 640 0 0 {name=MMH1 W=8.04 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 610 0 0 {name=l97 lab=ib}
C {devices/lab_pin.sym} 620 640 0 0 {name=l98 lab=i}
C {devices/lab_pin.sym} 660 670 0 0 {name=l99 lab=hsM}
C {devices/lab_pin.sym} 660 640 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MMH2 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l101 lab=i}
C {devices/lab_pin.sym} 780 640 0 0 {name=l102 lab=ib}
C {devices/lab_pin.sym} 820 670 0 0 {name=l103 lab=hsM}
C {devices/lab_pin.sym} 820 640 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=MMC1 W=10 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 610 0 0 {name=l105 lab=tsM}
C {devices/lab_pin.sym} 940 640 0 0 {name=l106 lab=ck}
C {devices/lab_pin.sym} 980 670 0 0 {name=l107 lab=ttM}
C {devices/lab_pin.sym} 980 640 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=MMC2 W=10 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 610 0 0 {name=l109 lab=hsM}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l110 lab=ckb}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l111 lab=ttM}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 640 0 0 {name=MMT W=30 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l113 lab=ttM}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l114 lab=nbias}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1300 640 0 0 {name=l116 lab=VSS}
T {580 uA tail and 1 kohm loads: 0.55 V swing, enough to toggle at 1.88 GHz at ss_cold} -40 700 0 0 0.2 0.2 {}
T {MMH1 is 0.5 % wider than MMH2 on purpose: a balanced divider started from equal nodes never leaves them in a noiseless simulation. The offset sits in the hold pair, so it does not move the crossings of i and ib (a 1.6 % load offset gave 19 ps of width spread at sf_cold)} -40 720 0 0 0.2 0.2 {}
T {slave latch (Q)} -40 830 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RS1 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 0 990 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} -20 960 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 960 0 0 {name=RS2 W=1 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 930 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 160 990 0 0 {name=l121 lab=qb}
C {devices/lab_pin.sym} 140 960 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=MSD1 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 930 0 0 {name=l123 lab=qb}
C {devices/lab_pin.sym} 300 960 0 0 {name=l124 lab=i}
C {devices/lab_pin.sym} 340 990 0 0 {name=l125 lab=tsS}
C {devices/lab_pin.sym} 340 960 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=MSD2 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 930 0 0 {name=l127 lab=q}
C {devices/lab_pin.sym} 460 960 0 0 {name=l128 lab=ib}
C {devices/lab_pin.sym} 500 990 0 0 {name=l129 lab=tsS}
C {devices/lab_pin.sym} 500 960 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=MSH1 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 930 0 0 {name=l131 lab=qb}
C {devices/lab_pin.sym} 620 960 0 0 {name=l132 lab=q}
C {devices/lab_pin.sym} 660 990 0 0 {name=l133 lab=hsS}
C {devices/lab_pin.sym} 660 960 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MSH2 W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l135 lab=q}
C {devices/lab_pin.sym} 780 960 0 0 {name=l136 lab=qb}
C {devices/lab_pin.sym} 820 990 0 0 {name=l137 lab=hsS}
C {devices/lab_pin.sym} 820 960 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=MSC1 W=10 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 930 0 0 {name=l139 lab=tsS}
C {devices/lab_pin.sym} 940 960 0 0 {name=l140 lab=ckb}
C {devices/lab_pin.sym} 980 990 0 0 {name=l141 lab=ttS}
C {devices/lab_pin.sym} 980 960 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 960 0 0 {name=MSC2 W=10 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l143 lab=hsS}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l144 lab=ck}
C {devices/lab_pin.sym} 1140 990 0 0 {name=l145 lab=ttS}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=MST W=30 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l147 lab=ttS}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l148 lab=nbias}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l150 lab=VSS}
T {580 uA tail and 1 kohm loads: 0.55 V swing, enough to toggle at 1.88 GHz at ss_cold} -40 1020 0 0 0.2 0.2 {}
T {CML to CMOS, ic} -40 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MCIA W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l151 lab=daCI}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l152 lab=i}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l153 lab=ctCI}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1280 0 0 {name=MCIB W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l155 lab=dbCI}
C {devices/lab_pin.sym} 140 1280 0 0 {name=l156 lab=ib}
C {devices/lab_pin.sym} 180 1310 0 0 {name=l157 lab=ctCI}
C {devices/lab_pin.sym} 180 1280 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1280 0 0 {name=MCIT W=4.8 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1250 0 0 {name=l159 lab=ctCI}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l160 lab=nbias}
C {devices/lab_pin.sym} 340 1310 0 0 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 340 1280 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 1280 0 0 {name=MCIPA W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 460 1280 0 0 {name=l164 lab=daCI}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l165 lab=daCI}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1280 0 0 {name=MCIPB W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1250 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l168 lab=dbCI}
C {devices/lab_pin.sym} 660 1310 0 0 {name=l169 lab=dbCI}
C {devices/lab_pin.sym} 660 1280 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1280 0 0 {name=MCIPO W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l172 lab=daCI}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l173 lab=coCI}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l174 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 1280 0 0 {name=MCIPM W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 940 1280 0 0 {name=l176 lab=dbCI}
C {devices/lab_pin.sym} 980 1310 0 0 {name=l177 lab=dmCI}
C {devices/lab_pin.sym} 980 1280 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=MCINM W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1250 0 0 {name=l179 lab=dmCI}
C {devices/lab_pin.sym} 1100 1280 0 0 {name=l180 lab=dmCI}
C {devices/lab_pin.sym} 1140 1310 0 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1140 1280 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1280 0 0 {name=MCINO W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l183 lab=coCI}
C {devices/lab_pin.sym} 1260 1280 0 0 {name=l184 lab=dmCI}
C {devices/lab_pin.sym} 1300 1310 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1300 1280 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1280 0 0 {name=MCIOFF W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1250 0 0 {name=l187 lab=coCI}
C {devices/lab_pin.sym} 1420 1280 0 0 {name=l188 lab=enb}
C {devices/lab_pin.sym} 1460 1310 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1460 1280 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1280 0 0 {name=MCIOFA W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l192 lab=ena}
C {devices/lab_pin.sym} 1620 1310 0 0 {name=l193 lab=daCI}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1280 0 0 {name=MCIOFB W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1740 1280 0 0 {name=l196 lab=ena}
C {devices/lab_pin.sym} 1780 1310 0 0 {name=l197 lab=dbCI}
C {devices/lab_pin.sym} 1780 1280 0 0 {name=l198 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1280 0 0 {name=MNCI1 W=0.6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1250 0 0 {name=l199 lab=cbCI}
C {devices/lab_pin.sym} 1900 1280 0 0 {name=l200 lab=coCI}
C {devices/lab_pin.sym} 1940 1310 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1940 1280 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1280 0 0 {name=MPCI1 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 2060 1280 0 0 {name=l204 lab=coCI}
C {devices/lab_pin.sym} 2100 1310 0 0 {name=l205 lab=cbCI}
C {devices/lab_pin.sym} 2100 1280 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1280 0 0 {name=MNCI2 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1250 0 0 {name=l207 lab=ic}
C {devices/lab_pin.sym} 2220 1280 0 0 {name=l208 lab=cbCI}
C {devices/lab_pin.sym} 2260 1310 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 2260 1280 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1280 0 0 {name=MPCI2 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1250 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2380 1280 0 0 {name=l212 lab=cbCI}
C {devices/lab_pin.sym} 2420 1310 0 0 {name=l213 lab=ic}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=l214 lab=VDD}
T {90 uA mirror amplifier with a rail-to-rail output. With EN low its output is grounded and both mirrors are cut off} -40 1340 0 0 0.2 0.2 {}
T {2 um input pairs switch fully on the 0.55 V latch swing. Only the falling edge of each converter ends a pulse, so the four converters must match but their duty cycle does not matter} -40 1360 0 0 0.2 0.2 {}
T {CML to CMOS, ibc} -40 1470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MCIBA W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l215 lab=daCIB}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l216 lab=ib}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l217 lab=ctCIB}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1600 0 0 {name=MCIBB W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1570 0 0 {name=l219 lab=dbCIB}
C {devices/lab_pin.sym} 140 1600 0 0 {name=l220 lab=i}
C {devices/lab_pin.sym} 180 1630 0 0 {name=l221 lab=ctCIB}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=MCIBT W=4.8 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 0 {name=l223 lab=ctCIB}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l224 lab=nbias}
C {devices/lab_pin.sym} 340 1630 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 1600 0 0 {name=MCIBPA W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l228 lab=daCIB}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l229 lab=daCIB}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=MCIBPB W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l232 lab=dbCIB}
C {devices/lab_pin.sym} 660 1630 0 0 {name=l233 lab=dbCIB}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MCIBPO W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l236 lab=daCIB}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l237 lab=coCIB}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l238 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 1600 0 0 {name=MCIBPM W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l240 lab=dbCIB}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l241 lab=dmCIB}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l242 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=MCIBNM W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1570 0 0 {name=l243 lab=dmCIB}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l244 lab=dmCIB}
C {devices/lab_pin.sym} 1140 1630 0 0 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1140 1600 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=MCIBNO W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l247 lab=coCIB}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l248 lab=dmCIB}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1600 0 0 {name=MCIBOFF W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l251 lab=coCIB}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l252 lab=enb}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MCIBOFA W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l256 lab=ena}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l257 lab=daCIB}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l258 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1600 0 0 {name=MCIBOFB W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1570 0 0 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l260 lab=ena}
C {devices/lab_pin.sym} 1780 1630 0 0 {name=l261 lab=dbCIB}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l262 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1600 0 0 {name=MNCIB1 W=0.6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1570 0 0 {name=l263 lab=cbCIB}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l264 lab=coCIB}
C {devices/lab_pin.sym} 1940 1630 0 0 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 1940 1600 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1600 0 0 {name=MPCIB1 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l268 lab=coCIB}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l269 lab=cbCIB}
C {devices/lab_pin.sym} 2100 1600 0 0 {name=l270 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1600 0 0 {name=MNCIB2 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1570 0 0 {name=l271 lab=ibc}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l272 lab=cbCIB}
C {devices/lab_pin.sym} 2260 1630 0 0 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 2260 1600 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MPCIB2 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l276 lab=cbCIB}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l277 lab=ibc}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l278 lab=VDD}
T {CML to CMOS, qc} -40 1790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MCQA W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l279 lab=daCQ}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l280 lab=q}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l281 lab=ctCQ}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 1920 0 0 {name=MCQB W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1890 0 0 {name=l283 lab=dbCQ}
C {devices/lab_pin.sym} 140 1920 0 0 {name=l284 lab=qb}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l285 lab=ctCQ}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1920 0 0 {name=MCQT W=4.8 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1890 0 0 {name=l287 lab=ctCQ}
C {devices/lab_pin.sym} 300 1920 0 0 {name=l288 lab=nbias}
C {devices/lab_pin.sym} 340 1950 0 0 {name=l289 lab=VSS}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 1920 0 0 {name=MCQPA W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1890 0 0 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 460 1920 0 0 {name=l292 lab=daCQ}
C {devices/lab_pin.sym} 500 1950 0 0 {name=l293 lab=daCQ}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l294 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1920 0 0 {name=MCQPB W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1890 0 0 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l296 lab=dbCQ}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l297 lab=dbCQ}
C {devices/lab_pin.sym} 660 1920 0 0 {name=l298 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=MCQPO W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1890 0 0 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 780 1920 0 0 {name=l300 lab=daCQ}
C {devices/lab_pin.sym} 820 1950 0 0 {name=l301 lab=coCQ}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l302 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 1920 0 0 {name=MCQPM W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1890 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 940 1920 0 0 {name=l304 lab=dbCQ}
C {devices/lab_pin.sym} 980 1950 0 0 {name=l305 lab=dmCQ}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l306 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1920 0 0 {name=MCQNM W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1890 0 0 {name=l307 lab=dmCQ}
C {devices/lab_pin.sym} 1100 1920 0 0 {name=l308 lab=dmCQ}
C {devices/lab_pin.sym} 1140 1950 0 0 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 1140 1920 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1920 0 0 {name=MCQNO W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1890 0 0 {name=l311 lab=coCQ}
C {devices/lab_pin.sym} 1260 1920 0 0 {name=l312 lab=dmCQ}
C {devices/lab_pin.sym} 1300 1950 0 0 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 1300 1920 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1920 0 0 {name=MCQOFF W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1890 0 0 {name=l315 lab=coCQ}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l316 lab=enb}
C {devices/lab_pin.sym} 1460 1950 0 0 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 1460 1920 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1920 0 0 {name=MCQOFA W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1890 0 0 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l320 lab=ena}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l321 lab=daCQ}
C {devices/lab_pin.sym} 1620 1920 0 0 {name=l322 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1920 0 0 {name=MCQOFB W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1890 0 0 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 1740 1920 0 0 {name=l324 lab=ena}
C {devices/lab_pin.sym} 1780 1950 0 0 {name=l325 lab=dbCQ}
C {devices/lab_pin.sym} 1780 1920 0 0 {name=l326 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1920 0 0 {name=MNCQ1 W=0.6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1890 0 0 {name=l327 lab=cbCQ}
C {devices/lab_pin.sym} 1900 1920 0 0 {name=l328 lab=coCQ}
C {devices/lab_pin.sym} 1940 1950 0 0 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 1940 1920 0 0 {name=l330 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1920 0 0 {name=MPCQ1 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1890 0 0 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 2060 1920 0 0 {name=l332 lab=coCQ}
C {devices/lab_pin.sym} 2100 1950 0 0 {name=l333 lab=cbCQ}
C {devices/lab_pin.sym} 2100 1920 0 0 {name=l334 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1920 0 0 {name=MNCQ2 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1890 0 0 {name=l335 lab=qc}
C {devices/lab_pin.sym} 2220 1920 0 0 {name=l336 lab=cbCQ}
C {devices/lab_pin.sym} 2260 1950 0 0 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 2260 1920 0 0 {name=l338 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1920 0 0 {name=MPCQ2 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1890 0 0 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 2380 1920 0 0 {name=l340 lab=cbCQ}
C {devices/lab_pin.sym} 2420 1950 0 0 {name=l341 lab=qc}
C {devices/lab_pin.sym} 2420 1920 0 0 {name=l342 lab=VDD}
T {CML to CMOS, qbc} -40 2110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MCQBA W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l343 lab=daCQB}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l344 lab=qb}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l345 lab=ctCQB}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l346 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 2240 0 0 {name=MCQBB W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2210 0 0 {name=l347 lab=dbCQB}
C {devices/lab_pin.sym} 140 2240 0 0 {name=l348 lab=q}
C {devices/lab_pin.sym} 180 2270 0 0 {name=l349 lab=ctCQB}
C {devices/lab_pin.sym} 180 2240 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 2240 0 0 {name=MCQBT W=4.8 L=0.25 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2210 0 0 {name=l351 lab=ctCQB}
C {devices/lab_pin.sym} 300 2240 0 0 {name=l352 lab=nbias}
C {devices/lab_pin.sym} 340 2270 0 0 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 340 2240 0 0 {name=l354 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 2240 0 0 {name=MCQBPA W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2210 0 0 {name=l355 lab=VDD}
C {devices/lab_pin.sym} 460 2240 0 0 {name=l356 lab=daCQB}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l357 lab=daCQB}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l358 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 2240 0 0 {name=MCQBPB W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2210 0 0 {name=l359 lab=VDD}
C {devices/lab_pin.sym} 620 2240 0 0 {name=l360 lab=dbCQB}
C {devices/lab_pin.sym} 660 2270 0 0 {name=l361 lab=dbCQB}
C {devices/lab_pin.sym} 660 2240 0 0 {name=l362 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 2240 0 0 {name=MCQBPO W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2210 0 0 {name=l363 lab=VDD}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l364 lab=daCQB}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l365 lab=coCQB}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l366 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 2240 0 0 {name=MCQBPM W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2210 0 0 {name=l367 lab=VDD}
C {devices/lab_pin.sym} 940 2240 0 0 {name=l368 lab=dbCQB}
C {devices/lab_pin.sym} 980 2270 0 0 {name=l369 lab=dmCQB}
C {devices/lab_pin.sym} 980 2240 0 0 {name=l370 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2240 0 0 {name=MCQBNM W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2210 0 0 {name=l371 lab=dmCQB}
C {devices/lab_pin.sym} 1100 2240 0 0 {name=l372 lab=dmCQB}
C {devices/lab_pin.sym} 1140 2270 0 0 {name=l373 lab=VSS}
C {devices/lab_pin.sym} 1140 2240 0 0 {name=l374 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2240 0 0 {name=MCQBNO W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2210 0 0 {name=l375 lab=coCQB}
C {devices/lab_pin.sym} 1260 2240 0 0 {name=l376 lab=dmCQB}
C {devices/lab_pin.sym} 1300 2270 0 0 {name=l377 lab=VSS}
C {devices/lab_pin.sym} 1300 2240 0 0 {name=l378 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2240 0 0 {name=MCQBOFF W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2210 0 0 {name=l379 lab=coCQB}
C {devices/lab_pin.sym} 1420 2240 0 0 {name=l380 lab=enb}
C {devices/lab_pin.sym} 1460 2270 0 0 {name=l381 lab=VSS}
C {devices/lab_pin.sym} 1460 2240 0 0 {name=l382 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2240 0 0 {name=MCQBOFA W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2210 0 0 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 1580 2240 0 0 {name=l384 lab=ena}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l385 lab=daCQB}
C {devices/lab_pin.sym} 1620 2240 0 0 {name=l386 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2240 0 0 {name=MCQBOFB W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2210 0 0 {name=l387 lab=VDD}
C {devices/lab_pin.sym} 1740 2240 0 0 {name=l388 lab=ena}
C {devices/lab_pin.sym} 1780 2270 0 0 {name=l389 lab=dbCQB}
C {devices/lab_pin.sym} 1780 2240 0 0 {name=l390 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2240 0 0 {name=MNCQB1 W=0.6 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2210 0 0 {name=l391 lab=cbCQB}
C {devices/lab_pin.sym} 1900 2240 0 0 {name=l392 lab=coCQB}
C {devices/lab_pin.sym} 1940 2270 0 0 {name=l393 lab=VSS}
C {devices/lab_pin.sym} 1940 2240 0 0 {name=l394 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2240 0 0 {name=MPCQB1 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2210 0 0 {name=l395 lab=VDD}
C {devices/lab_pin.sym} 2060 2240 0 0 {name=l396 lab=coCQB}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l397 lab=cbCQB}
C {devices/lab_pin.sym} 2100 2240 0 0 {name=l398 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2240 0 0 {name=MNCQB2 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2210 0 0 {name=l399 lab=qbc}
C {devices/lab_pin.sym} 2220 2240 0 0 {name=l400 lab=cbCQB}
C {devices/lab_pin.sym} 2260 2270 0 0 {name=l401 lab=VSS}
C {devices/lab_pin.sym} 2260 2240 0 0 {name=l402 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2240 0 0 {name=MPCQB2 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2210 0 0 {name=l403 lab=VDD}
C {devices/lab_pin.sym} 2380 2240 0 0 {name=l404 lab=cbCQB}
C {devices/lab_pin.sym} 2420 2270 0 0 {name=l405 lab=qbc}
C {devices/lab_pin.sym} 2420 2240 0 0 {name=l406 lab=VDD}
T {phase P0} -40 2430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MG0PA W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l407 lab=VDD}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l408 lab=qbc}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l409 lab=pb0}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l410 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 2560 0 0 {name=MG0PB W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2530 0 0 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 140 2560 0 0 {name=l412 lab=ic}
C {devices/lab_pin.sym} 180 2590 0 0 {name=l413 lab=pb0}
C {devices/lab_pin.sym} 180 2560 0 0 {name=l414 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 2560 0 0 {name=MG0NA W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2530 0 0 {name=l415 lab=pb0}
C {devices/lab_pin.sym} 300 2560 0 0 {name=l416 lab=qbc}
C {devices/lab_pin.sym} 340 2590 0 0 {name=l417 lab=g0}
C {devices/lab_pin.sym} 340 2560 0 0 {name=l418 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 2560 0 0 {name=MG0NB W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2530 0 0 {name=l419 lab=g0}
C {devices/lab_pin.sym} 460 2560 0 0 {name=l420 lab=ic}
C {devices/lab_pin.sym} 500 2590 0 0 {name=l421 lab=VSS}
C {devices/lab_pin.sym} 500 2560 0 0 {name=l422 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 2560 0 0 {name=MG0PO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2530 0 0 {name=l423 lab=VDD}
C {devices/lab_pin.sym} 620 2560 0 0 {name=l424 lab=pb0}
C {devices/lab_pin.sym} 660 2590 0 0 {name=l425 lab=P0}
C {devices/lab_pin.sym} 660 2560 0 0 {name=l426 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2560 0 0 {name=MG0NO W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l427 lab=P0}
C {devices/lab_pin.sym} 780 2560 0 0 {name=l428 lab=pb0}
C {devices/lab_pin.sym} 820 2590 0 0 {name=l429 lab=VSS}
C {devices/lab_pin.sym} 820 2560 0 0 {name=l430 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 2560 0 0 {name=MG0NX W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2530 0 0 {name=l431 lab=P0}
C {devices/lab_pin.sym} 940 2560 0 0 {name=l432 lab=x0}
C {devices/lab_pin.sym} 980 2590 0 0 {name=l433 lab=VSS}
C {devices/lab_pin.sym} 980 2560 0 0 {name=l434 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 2560 0 0 {name=RG0D W=0.35 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2530 0 0 {name=l435 lab=P3}
C {devices/lab_pin.sym} 1120 2590 0 0 {name=l436 lab=x0}
C {devices/lab_pin.sym} 1100 2560 0 0 {name=l437 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2560 0 0 {name=MG0PH W=1.3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2530 0 0 {name=l438 lab=VDD}
C {devices/lab_pin.sym} 1260 2560 0 0 {name=l439 lab=pb3}
C {devices/lab_pin.sym} 1300 2590 0 0 {name=l440 lab=x0}
C {devices/lab_pin.sym} 1300 2560 0 0 {name=l441 lab=VDD}
T {dead time: MGxNX holds its phase low until the previous phase has fallen and x has discharged through RGxD (about 4.7 kohm) to the NX threshold} -40 2620 0 0 0.2 0.2 {}
T {that RC-to-threshold delay shrinks at slow corners while the gate delays grow: the gap is 56 to 66 ps over the corners (benches/div2.sp), which puts ss near the 10 ps dead-time floor} -40 2640 0 0 0.2 0.2 {}
T {MGxPH recharges x to VDD while the previous phase is high, so each discharge starts from VDD and the gap does not change with fM} -40 2660 0 0 0.2 0.2 {}
T {NAND 3/4 um into an 8/4 um output stage, sized for the p8/n4 first driver inverter and its wire. NX at 8 um keeps a held phase low against it} -40 2680 0 0 0.2 0.2 {}
T {phase P1} -40 2750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MG1PA W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l442 lab=VDD}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l443 lab=ic}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l444 lab=pb1}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l445 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 2880 0 0 {name=MG1PB W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2850 0 0 {name=l446 lab=VDD}
C {devices/lab_pin.sym} 140 2880 0 0 {name=l447 lab=qc}
C {devices/lab_pin.sym} 180 2910 0 0 {name=l448 lab=pb1}
C {devices/lab_pin.sym} 180 2880 0 0 {name=l449 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 2880 0 0 {name=MG1NA W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2850 0 0 {name=l450 lab=pb1}
C {devices/lab_pin.sym} 300 2880 0 0 {name=l451 lab=ic}
C {devices/lab_pin.sym} 340 2910 0 0 {name=l452 lab=g1}
C {devices/lab_pin.sym} 340 2880 0 0 {name=l453 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 2880 0 0 {name=MG1NB W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2850 0 0 {name=l454 lab=g1}
C {devices/lab_pin.sym} 460 2880 0 0 {name=l455 lab=qc}
C {devices/lab_pin.sym} 500 2910 0 0 {name=l456 lab=VSS}
C {devices/lab_pin.sym} 500 2880 0 0 {name=l457 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 2880 0 0 {name=MG1PO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2850 0 0 {name=l458 lab=VDD}
C {devices/lab_pin.sym} 620 2880 0 0 {name=l459 lab=pb1}
C {devices/lab_pin.sym} 660 2910 0 0 {name=l460 lab=P1}
C {devices/lab_pin.sym} 660 2880 0 0 {name=l461 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2880 0 0 {name=MG1NO W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2850 0 0 {name=l462 lab=P1}
C {devices/lab_pin.sym} 780 2880 0 0 {name=l463 lab=pb1}
C {devices/lab_pin.sym} 820 2910 0 0 {name=l464 lab=VSS}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l465 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 2880 0 0 {name=MG1NX W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2850 0 0 {name=l466 lab=P1}
C {devices/lab_pin.sym} 940 2880 0 0 {name=l467 lab=x1}
C {devices/lab_pin.sym} 980 2910 0 0 {name=l468 lab=VSS}
C {devices/lab_pin.sym} 980 2880 0 0 {name=l469 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 2880 0 0 {name=RG1D W=0.35 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2850 0 0 {name=l470 lab=P0}
C {devices/lab_pin.sym} 1120 2910 0 0 {name=l471 lab=x1}
C {devices/lab_pin.sym} 1100 2880 0 0 {name=l472 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2880 0 0 {name=MG1PH W=1.3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2850 0 0 {name=l473 lab=VDD}
C {devices/lab_pin.sym} 1260 2880 0 0 {name=l474 lab=pb0}
C {devices/lab_pin.sym} 1300 2910 0 0 {name=l475 lab=x1}
C {devices/lab_pin.sym} 1300 2880 0 0 {name=l476 lab=VDD}
T {phase P2} -40 3070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MG2PA W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l477 lab=VDD}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l478 lab=qc}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l479 lab=pb2}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l480 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 3200 0 0 {name=MG2PB W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3170 0 0 {name=l481 lab=VDD}
C {devices/lab_pin.sym} 140 3200 0 0 {name=l482 lab=ibc}
C {devices/lab_pin.sym} 180 3230 0 0 {name=l483 lab=pb2}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l484 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 3200 0 0 {name=MG2NA W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3170 0 0 {name=l485 lab=pb2}
C {devices/lab_pin.sym} 300 3200 0 0 {name=l486 lab=qc}
C {devices/lab_pin.sym} 340 3230 0 0 {name=l487 lab=g2}
C {devices/lab_pin.sym} 340 3200 0 0 {name=l488 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 3200 0 0 {name=MG2NB W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3170 0 0 {name=l489 lab=g2}
C {devices/lab_pin.sym} 460 3200 0 0 {name=l490 lab=ibc}
C {devices/lab_pin.sym} 500 3230 0 0 {name=l491 lab=VSS}
C {devices/lab_pin.sym} 500 3200 0 0 {name=l492 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 3200 0 0 {name=MG2PO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3170 0 0 {name=l493 lab=VDD}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l494 lab=pb2}
C {devices/lab_pin.sym} 660 3230 0 0 {name=l495 lab=P2}
C {devices/lab_pin.sym} 660 3200 0 0 {name=l496 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 3200 0 0 {name=MG2NO W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l497 lab=P2}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l498 lab=pb2}
C {devices/lab_pin.sym} 820 3230 0 0 {name=l499 lab=VSS}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l500 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 3200 0 0 {name=MG2NX W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3170 0 0 {name=l501 lab=P2}
C {devices/lab_pin.sym} 940 3200 0 0 {name=l502 lab=x2}
C {devices/lab_pin.sym} 980 3230 0 0 {name=l503 lab=VSS}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l504 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 3200 0 0 {name=RG2D W=0.35 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 3170 0 0 {name=l505 lab=P1}
C {devices/lab_pin.sym} 1120 3230 0 0 {name=l506 lab=x2}
C {devices/lab_pin.sym} 1100 3200 0 0 {name=l507 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3200 0 0 {name=MG2PH W=1.3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3170 0 0 {name=l508 lab=VDD}
C {devices/lab_pin.sym} 1260 3200 0 0 {name=l509 lab=pb1}
C {devices/lab_pin.sym} 1300 3230 0 0 {name=l510 lab=x2}
C {devices/lab_pin.sym} 1300 3200 0 0 {name=l511 lab=VDD}
T {phase P3} -40 3390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MG3PA W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l512 lab=VDD}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l513 lab=ibc}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l514 lab=pb3}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l515 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 3520 0 0 {name=MG3PB W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3490 0 0 {name=l516 lab=VDD}
C {devices/lab_pin.sym} 140 3520 0 0 {name=l517 lab=qbc}
C {devices/lab_pin.sym} 180 3550 0 0 {name=l518 lab=pb3}
C {devices/lab_pin.sym} 180 3520 0 0 {name=l519 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 3520 0 0 {name=MG3NA W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3490 0 0 {name=l520 lab=pb3}
C {devices/lab_pin.sym} 300 3520 0 0 {name=l521 lab=ibc}
C {devices/lab_pin.sym} 340 3550 0 0 {name=l522 lab=g3}
C {devices/lab_pin.sym} 340 3520 0 0 {name=l523 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 3520 0 0 {name=MG3NB W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3490 0 0 {name=l524 lab=g3}
C {devices/lab_pin.sym} 460 3520 0 0 {name=l525 lab=qbc}
C {devices/lab_pin.sym} 500 3550 0 0 {name=l526 lab=VSS}
C {devices/lab_pin.sym} 500 3520 0 0 {name=l527 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 3520 0 0 {name=MG3PO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3490 0 0 {name=l528 lab=VDD}
C {devices/lab_pin.sym} 620 3520 0 0 {name=l529 lab=pb3}
C {devices/lab_pin.sym} 660 3550 0 0 {name=l530 lab=P3}
C {devices/lab_pin.sym} 660 3520 0 0 {name=l531 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 3520 0 0 {name=MG3NO W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3490 0 0 {name=l532 lab=P3}
C {devices/lab_pin.sym} 780 3520 0 0 {name=l533 lab=pb3}
C {devices/lab_pin.sym} 820 3550 0 0 {name=l534 lab=VSS}
C {devices/lab_pin.sym} 820 3520 0 0 {name=l535 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 3520 0 0 {name=MG3NX W=8 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3490 0 0 {name=l536 lab=P3}
C {devices/lab_pin.sym} 940 3520 0 0 {name=l537 lab=x3}
C {devices/lab_pin.sym} 980 3550 0 0 {name=l538 lab=VSS}
C {devices/lab_pin.sym} 980 3520 0 0 {name=l539 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1120 3520 0 0 {name=RG3D W=0.35 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 3490 0 0 {name=l540 lab=P2}
C {devices/lab_pin.sym} 1120 3550 0 0 {name=l541 lab=x3}
C {devices/lab_pin.sym} 1100 3520 0 0 {name=l542 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3520 0 0 {name=MG3PH W=1.3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 3490 0 0 {name=l543 lab=VDD}
C {devices/lab_pin.sym} 1260 3520 0 0 {name=l544 lab=pb2}
C {devices/lab_pin.sym} 1300 3550 0 0 {name=l545 lab=x3}
C {devices/lab_pin.sym} 1300 3520 0 0 {name=l546 lab=VDD}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=CLKP}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=CLKN}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=ENO}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=P0}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=P1}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=P2}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=P3}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
