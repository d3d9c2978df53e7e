v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs_qnet: quadrature network from B0..B3 to ANT} -400 -1120 0 0 0.4 0.4 {}
T {Section values are the .param lines below; cells/cs_qnet_design.py sets the free choices} -400 -1070 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p0 lab=B0}
C {devices/iopin.sym} -400 -980 0 0 {name=p1 lab=B1}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=B2}
C {devices/iopin.sym} -400 -940 0 0 {name=p3 lab=B3}
C {devices/iopin.sym} -400 -920 0 0 {name=p4 lab=ANT}
C {devices/ipin.sym} -400 -900 0 0 {name=p5 lab=RANGE}
C {devices/iopin.sym} -400 -880 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -860 0 0 {name=p7 lab=VSS}
C {devices/code_shown.sym} -400 -800 0 0 {name=sections only_toplevel=false value="
* band centres; every inductor is fixed, so a section's level scales with f0
.param pi_=3.141592653589793
.param fh=910e6 fl=440e6 wh=\{2*pi_*fh\} wl=\{2*pi_*fl\}

* branch level: the forward load of a 25 % four-path switch on the COM level r_com
* r_com = 40 ohm balances the two bands' conversion loss at tt (cells/cs_qnet_sweep.py, 25 to 50 ohm)
.param r_com=40 r_ant=50 rh=\{r_com*pi_*pi_/2\} rl=\{rh*fl/fh\}
.param t45=\{tan(pi_/8)\} t67=\{tan(3*pi_/16)\} s45=\{sin(pi_/4)\} s67=\{sin(3*pi_/8)\}

* band switch from benches/qnet_bank.sp: Ron at ss_hot, off capacitance between tt (0.46 fF) and ss_hot (0.50 fF)
.param ron_um=1199 coff_um=0.49e-15 q_sw=30 mim_area=2e-15
* bias resistor per um and its heads at tt from benches/qnet_bank.sp (1133 and 1069 ohm at ss_hot)
.param rpoly_um=995 rpoly_end=970
.param k_off=\{coff_um*ron_um*wl*q_sw\} k_bank=\{k_off/(1 + k_off/2)\}

* high-pass series arms, and the loading of their banks while off
.param c0s_h=\{1/(wh*rh*s67)\} c0s_l=\{1/(wl*rl*s67)\} add_0s=\{c0s_l - c0s_h\}
.param c1s_h=\{1/(wh*rh*s45)\} c1s_l=\{1/(wl*rl*s45)\} add_1s=\{c1s_l - c1s_h\}

* IF return: the +67.5 degree arm of branch 0, which also cancels its series bank while off
.param b_if=\{t67/rh + wh*k_bank*add_0s\}
.param l_if=\{1/(wh*b_if)\}

* port arms: what each branch needs on top of the IF return
.param c0p_h=0 c0p_l=\{(b_if*wh/wl - t67/rl)/wl\}
.param c1p_h=\{(b_if - t45/rh)/wh - k_bank*add_1s\} c1p_l=\{(b_if*wh/wl - t45/rl)/wl\}
.param c2p_h=\{(b_if + t45/rh)/wh\} c2p_l=\{(b_if*wh/wl + t45/rl)/wl\}
.param c3p_h=\{(b_if + t67/rh)/wh\} c3p_l=\{(b_if*wh/wl + t67/rl)/wl\}

* middle arms of the two 67.5 degree sections
.param b_0m=\{2*t67/rh + 2*wh*k_bank*add_0s\}
.param l_0m=\{1/(wh*b_0m)\}
.param c0m_h=0 c0m_l=\{(b_0m*wh/wl - 2*t67/rl)/wl\}
.param c3m_h=\{2*t67/(wh*rh)\} c3m_l=\{2*t67/(wl*rl)\}

* low-pass series arms
.param l_2s=\{rh*s45/wh\} l_3s=\{rh*s67/wh\}

* star to ANT: pi section with a fixed series inductor, so sin(theta) scales with sqrt(f0)
* 60 degrees in the high band from cells/cs_qnet_sweep.py (45 to 75 degrees)
.param rst_h=\{rh/4\} rst_l=\{rl/4\}
.param th_h=\{pi_/3\} th_l=\{asin(sin(th_h)*sqrt(fl/fh))\}
.param g_h=\{sqrt(rst_h*r_ant)*sin(th_h)\} g_l=\{sqrt(rst_l*r_ant)*sin(th_l)\}
.param l_a=\{g_h/wh\}
.param bst_h=\{(1 - sqrt(r_ant/rst_h)*cos(th_h))/g_h\} bst_l=\{(1 - sqrt(r_ant/rst_l)*cos(th_l))/g_l\}
.param ban_h=\{(1 - sqrt(rst_h/r_ant)*cos(th_h))/g_h\} ban_l=\{(1 - sqrt(rst_l/r_ant)*cos(th_l))/g_l\}

* star: the four star-side arms and the antenna section's star arm in one tank
* the tank inductor is raised until the low-band star capacitor exceeds the high-band one by 20 %
.param b_arm=\{(t67 + t45)/rh\}
.param b_min=\{(1.2*bst_h/wh - bst_l/wl)/(wh/(wl*wl) - 1.2/wh)\}
.param b_st=\{b_arm > b_min ? b_arm : b_min\} l_st=\{1/(wh*b_st)\}
.param cst_h=\{(b_st + bst_h)/wh - k_bank*(add_0s + add_1s)\} cst_l=\{(b_st*wh/wl + bst_l)/wl\}
.param can_h=\{ban_h/wh\} can_l=\{ban_l/wl\}

* shunt banks: always-on part and low-band addition, net of the off bank
.param a0p=\{(c0p_l - c0p_h)/(1 - k_bank)\}
.param a1p=\{(c1p_l - c1p_h)/(1 - k_bank)\} o1p=\{c1p_h - k_bank*a1p\}
.param a2p=\{(c2p_l - c2p_h)/(1 - k_bank)\} o2p=\{c2p_h - k_bank*a2p\}
.param a3p=\{(c3p_l - c3p_h)/(1 - k_bank)\} o3p=\{c3p_h - k_bank*a3p\}
.param a0m=\{(c0m_l - c0m_h)/(1 - k_bank)\}
.param a3m=\{(c3m_l - c3m_h)/(1 - k_bank)\} o3m=\{c3m_h - k_bank*a3m\}
.param ast=\{(cst_l - cst_h)/(1 - k_bank)\} ost=\{cst_h - k_bank*ast\}
.param aan=\{(can_l - can_h)/(1 - k_bank)\} oan=\{can_h - k_bank*aan\}

* bias resistors: 60 times the node level while off; the VSS-side node of a shunt bank carries no RF
.param r_b=\{60*rh\} r_st=\{60*rst_h\} r_an=\{60*r_ant\} r_y=2000
"}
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
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=MRN2 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -30 0 0 {name=l9 lab=rng}
C {devices/lab_pin.sym} -170 0 0 0 {name=l10 lab=rangeb}
C {devices/lab_pin.sym} -130 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -130 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -100 0 0 {name=MRP2 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -130 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -170 -100 0 0 {name=l14 lab=rangeb}
C {devices/lab_pin.sym} -130 -70 0 0 {name=l15 lab=rng}
C {devices/lab_pin.sym} -130 -100 0 0 {name=l16 lab=VDD}
T {rng charges every bias node, so its driver is four times the first} -400 80 0 0 0.2 0.2 {}
T {Branch 0, +135 degrees: two high-pass 67.5 degree sections} 0 -300 0 0 0.3 0.3 {}
T {every switch node has l_if to VSS, which returns the IF current} 0 -270 0 0 0.2 0.2 {}
C {ind_q10.sym} 0 -150 0 0 {name=L0 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l0a lab=B0}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l0b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -150 0 0 {name=C0PA model=cap_mim_m3_1 W=\{sqrt(2*a0p/mim_area)\} L=\{sqrt(2*a0p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -180 0 0 {name=l0pa1 lab=B0}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l0pa2 lab=x0p}
C {sky130_fd_pr/nfet_01v8.sym} 130 -40 0 0 {name=M0P W=\{ron_um*wl*a0p*q_sw\} L=0.15 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -70 0 0 {name=l0pm1 lab=x0p}
C {devices/lab_pin.sym} 110 -40 0 0 {name=l0pm2 lab=rangeb}
C {devices/lab_pin.sym} 150 -10 0 0 {name=l0pm3 lab=y0p}
C {devices/lab_pin.sym} 150 -40 0 0 {name=l0pm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 70 0 0 {name=C0PB model=cap_mim_m3_1 W=\{sqrt(2*a0p/mim_area)\} L=\{sqrt(2*a0p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 40 0 0 {name=l0pb1 lab=y0p}
C {devices/lab_pin.sym} 150 100 0 0 {name=l0pb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -70 0 0 {name=R0PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l0px1 lab=x0p}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l0px2 lab=rng}
C {devices/lab_pin.sym} 280 -70 0 0 {name=l0px3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 50 0 0 {name=R0PY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 20 0 0 {name=l0py1 lab=y0p}
C {devices/lab_pin.sym} 300 80 0 0 {name=l0py2 lab=rng}
C {devices/lab_pin.sym} 280 50 0 0 {name=l0py3 lab=VSS}
T {first series arm} 0 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C0A model=cap_mim_m3_1 W=\{sqrt(c0s_h/mim_area)\} L=\{sqrt(c0s_h/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l0a1 lab=B0}
C {devices/lab_pin.sym} 0 330 0 0 {name=l0a2 lab=m0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=C0AA model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(3*mim_area))\} L=\{sqrt(2*add_0s/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l0aa1 lab=B0}
C {devices/lab_pin.sym} 150 330 0 0 {name=l0aa2 lab=x0a}
C {sky130_fd_pr/nfet_01v8.sym} 130 410 0 0 {name=M0A W=\{ron_um*wl*add_0s*q_sw\} L=0.15 nf=44 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 380 0 0 {name=l0am1 lab=x0a}
C {devices/lab_pin.sym} 110 410 0 0 {name=l0am2 lab=rangeb}
C {devices/lab_pin.sym} 150 440 0 0 {name=l0am3 lab=y0a}
C {devices/lab_pin.sym} 150 410 0 0 {name=l0am4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 520 0 0 {name=C0AB model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(3*mim_area))\} L=\{sqrt(2*add_0s/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 150 490 0 0 {name=l0ab1 lab=y0a}
C {devices/lab_pin.sym} 150 550 0 0 {name=l0ab2 lab=m0}
C {sky130_fd_pr/res_high_po.sym} 300 380 0 0 {name=R0AX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 350 0 0 {name=l0ax1 lab=x0a}
C {devices/lab_pin.sym} 300 410 0 0 {name=l0ax2 lab=rng}
C {devices/lab_pin.sym} 280 380 0 0 {name=l0ax3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=R0AY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l0ay1 lab=y0a}
C {devices/lab_pin.sym} 300 530 0 0 {name=l0ay2 lab=rng}
C {devices/lab_pin.sym} 280 500 0 0 {name=l0ay3 lab=VSS}
T {middle arm} 0 680 0 0 0.2 0.2 {}
C {ind_q10.sym} 0 750 0 0 {name=L0M l=\{l_0m\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 0 {name=l0m1 lab=m0}
C {devices/lab_pin.sym} 0 780 0 0 {name=l0m2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 750 0 0 {name=C0MA model=cap_mim_m3_1 W=\{sqrt(2*a0m/(2*mim_area))\} L=\{sqrt(2*a0m/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 150 720 0 0 {name=l0ma1 lab=m0}
C {devices/lab_pin.sym} 150 780 0 0 {name=l0ma2 lab=x0m}
C {sky130_fd_pr/nfet_01v8.sym} 130 860 0 0 {name=M0M W=\{ron_um*wl*a0m*q_sw\} L=0.15 nf=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 830 0 0 {name=l0mm1 lab=x0m}
C {devices/lab_pin.sym} 110 860 0 0 {name=l0mm2 lab=rangeb}
C {devices/lab_pin.sym} 150 890 0 0 {name=l0mm3 lab=y0m}
C {devices/lab_pin.sym} 150 860 0 0 {name=l0mm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 970 0 0 {name=C0MB model=cap_mim_m3_1 W=\{sqrt(2*a0m/(2*mim_area))\} L=\{sqrt(2*a0m/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 150 940 0 0 {name=l0mb1 lab=y0m}
C {devices/lab_pin.sym} 150 1000 0 0 {name=l0mb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 830 0 0 {name=R0MX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 800 0 0 {name=l0mx1 lab=x0m}
C {devices/lab_pin.sym} 300 860 0 0 {name=l0mx2 lab=rng}
C {devices/lab_pin.sym} 280 830 0 0 {name=l0mx3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 950 0 0 {name=R0MY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 920 0 0 {name=l0my1 lab=y0m}
C {devices/lab_pin.sym} 300 980 0 0 {name=l0my2 lab=rng}
C {devices/lab_pin.sym} 280 950 0 0 {name=l0my3 lab=VSS}
T {second series arm} 0 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C0B model=cap_mim_m3_1 W=\{sqrt(c0s_h/mim_area)\} L=\{sqrt(c0s_h/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l0b1 lab=m0}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l0b2 lab=st}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1200 0 0 {name=C0BA model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(3*mim_area))\} L=\{sqrt(2*add_0s/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 150 1170 0 0 {name=l0ba1 lab=m0}
C {devices/lab_pin.sym} 150 1230 0 0 {name=l0ba2 lab=x0b}
C {sky130_fd_pr/nfet_01v8.sym} 130 1310 0 0 {name=M0B W=\{ron_um*wl*add_0s*q_sw\} L=0.15 nf=44 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 1280 0 0 {name=l0bm1 lab=x0b}
C {devices/lab_pin.sym} 110 1310 0 0 {name=l0bm2 lab=rangeb}
C {devices/lab_pin.sym} 150 1340 0 0 {name=l0bm3 lab=y0b}
C {devices/lab_pin.sym} 150 1310 0 0 {name=l0bm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1420 0 0 {name=C0BB model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(3*mim_area))\} L=\{sqrt(2*add_0s/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 150 1390 0 0 {name=l0bb1 lab=y0b}
C {devices/lab_pin.sym} 150 1450 0 0 {name=l0bb2 lab=st}
C {sky130_fd_pr/res_high_po.sym} 300 1280 0 0 {name=R0BX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1250 0 0 {name=l0bx1 lab=x0b}
C {devices/lab_pin.sym} 300 1310 0 0 {name=l0bx2 lab=rng}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l0bx3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=R0BY W=0.35 L=\{(r_st-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l0by1 lab=y0b}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l0by2 lab=rng}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l0by3 lab=VSS}
T {Branch 1, +45 degrees: high-pass} 900 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 900 -150 0 0 {name=L1 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 0 0 {name=l1a lab=B1}
C {devices/lab_pin.sym} 900 -120 0 0 {name=l1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -150 0 0 {name=C1P model=cap_mim_m3_1 W=\{sqrt(o1p/mim_area)\} L=\{sqrt(o1p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l1p1 lab=B1}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l1p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -150 0 0 {name=C1PA model=cap_mim_m3_1 W=\{sqrt(2*a1p/(2*mim_area))\} L=\{sqrt(2*a1p/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -180 0 0 {name=l1pa1 lab=B1}
C {devices/lab_pin.sym} 1150 -120 0 0 {name=l1pa2 lab=x1p}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -40 0 0 {name=M1P W=\{ron_um*wl*a1p*q_sw\} L=0.15 nf=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -70 0 0 {name=l1pm1 lab=x1p}
C {devices/lab_pin.sym} 1110 -40 0 0 {name=l1pm2 lab=rangeb}
C {devices/lab_pin.sym} 1150 -10 0 0 {name=l1pm3 lab=y1p}
C {devices/lab_pin.sym} 1150 -40 0 0 {name=l1pm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 70 0 0 {name=C1PB model=cap_mim_m3_1 W=\{sqrt(2*a1p/(2*mim_area))\} L=\{sqrt(2*a1p/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1150 40 0 0 {name=l1pb1 lab=y1p}
C {devices/lab_pin.sym} 1150 100 0 0 {name=l1pb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -70 0 0 {name=R1PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l1px1 lab=x1p}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=l1px2 lab=rng}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l1px3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 50 0 0 {name=R1PY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l1py1 lab=y1p}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l1py2 lab=rng}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l1py3 lab=VSS}
T {series arm} 900 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C1S model=cap_mim_m3_1 W=\{sqrt(c1s_h/mim_area)\} L=\{sqrt(c1s_h/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l1s1 lab=B1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l1s2 lab=st}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 300 0 0 {name=C1SA model=cap_mim_m3_1 W=\{sqrt(2*add_1s/(4*mim_area))\} L=\{sqrt(2*add_1s/(4*mim_area))\} MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1050 270 0 0 {name=l1sa1 lab=B1}
C {devices/lab_pin.sym} 1050 330 0 0 {name=l1sa2 lab=x1s}
C {sky130_fd_pr/nfet_01v8.sym} 1030 410 0 0 {name=M1S W=\{ron_um*wl*add_1s*q_sw\} L=0.15 nf=58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 380 0 0 {name=l1sm1 lab=x1s}
C {devices/lab_pin.sym} 1010 410 0 0 {name=l1sm2 lab=rangeb}
C {devices/lab_pin.sym} 1050 440 0 0 {name=l1sm3 lab=y1s}
C {devices/lab_pin.sym} 1050 410 0 0 {name=l1sm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 520 0 0 {name=C1SB model=cap_mim_m3_1 W=\{sqrt(2*add_1s/(4*mim_area))\} L=\{sqrt(2*add_1s/(4*mim_area))\} MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1050 490 0 0 {name=l1sb1 lab=y1s}
C {devices/lab_pin.sym} 1050 550 0 0 {name=l1sb2 lab=st}
C {sky130_fd_pr/res_high_po.sym} 1200 380 0 0 {name=R1SX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l1sx1 lab=x1s}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l1sx2 lab=rng}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l1sx3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R1SY W=0.35 L=\{(r_st-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l1sy1 lab=y1s}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l1sy2 lab=rng}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l1sy3 lab=VSS}
T {Branch 2, -45 degrees: low-pass} 1800 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 1800 -150 0 0 {name=L2 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l2a lab=B2}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=l2b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -150 0 0 {name=C2P model=cap_mim_m3_1 W=\{sqrt(o2p/mim_area)\} L=\{sqrt(o2p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l2p1 lab=B2}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=l2p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -150 0 0 {name=C2PA model=cap_mim_m3_1 W=\{sqrt(2*a2p/(4*mim_area))\} L=\{sqrt(2*a2p/(4*mim_area))\} MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -180 0 0 {name=l2pa1 lab=B2}
C {devices/lab_pin.sym} 2050 -120 0 0 {name=l2pa2 lab=x2p}
C {sky130_fd_pr/nfet_01v8.sym} 2030 -40 0 0 {name=M2P W=\{ron_um*wl*a2p*q_sw\} L=0.15 nf=52 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -70 0 0 {name=l2pm1 lab=x2p}
C {devices/lab_pin.sym} 2010 -40 0 0 {name=l2pm2 lab=rangeb}
C {devices/lab_pin.sym} 2050 -10 0 0 {name=l2pm3 lab=y2p}
C {devices/lab_pin.sym} 2050 -40 0 0 {name=l2pm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 70 0 0 {name=C2PB model=cap_mim_m3_1 W=\{sqrt(2*a2p/(4*mim_area))\} L=\{sqrt(2*a2p/(4*mim_area))\} MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2050 40 0 0 {name=l2pb1 lab=y2p}
C {devices/lab_pin.sym} 2050 100 0 0 {name=l2pb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -70 0 0 {name=R2PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -100 0 0 {name=l2px1 lab=x2p}
C {devices/lab_pin.sym} 2200 -40 0 0 {name=l2px2 lab=rng}
C {devices/lab_pin.sym} 2180 -70 0 0 {name=l2px3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 50 0 0 {name=R2PY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 20 0 0 {name=l2py1 lab=y2p}
C {devices/lab_pin.sym} 2200 80 0 0 {name=l2py2 lab=rng}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l2py3 lab=VSS}
T {series arm} 1800 230 0 0 0.2 0.2 {}
C {ind_q10.sym} 1800 300 0 0 {name=L2S l=\{l_2s\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l2s1 lab=B2}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l2s2 lab=st}
T {Branch 3, -135 degrees: two low-pass 67.5 degree sections} 2700 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 2700 -150 0 0 {name=L3 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -180 0 0 {name=l3a lab=B3}
C {devices/lab_pin.sym} 2700 -120 0 0 {name=l3b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -150 0 0 {name=C3P model=cap_mim_m3_1 W=\{sqrt(o3p/mim_area)\} L=\{sqrt(o3p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -180 0 0 {name=l3p1 lab=B3}
C {devices/lab_pin.sym} 2800 -120 0 0 {name=l3p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -150 0 0 {name=C3PA model=cap_mim_m3_1 W=\{sqrt(2*a3p/(5*mim_area))\} L=\{sqrt(2*a3p/(5*mim_area))\} MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -180 0 0 {name=l3pa1 lab=B3}
C {devices/lab_pin.sym} 2950 -120 0 0 {name=l3pa2 lab=x3p}
C {sky130_fd_pr/nfet_01v8.sym} 2930 -40 0 0 {name=M3P W=\{ron_um*wl*a3p*q_sw\} L=0.15 nf=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -70 0 0 {name=l3pm1 lab=x3p}
C {devices/lab_pin.sym} 2910 -40 0 0 {name=l3pm2 lab=rangeb}
C {devices/lab_pin.sym} 2950 -10 0 0 {name=l3pm3 lab=y3p}
C {devices/lab_pin.sym} 2950 -40 0 0 {name=l3pm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 70 0 0 {name=C3PB model=cap_mim_m3_1 W=\{sqrt(2*a3p/(5*mim_area))\} L=\{sqrt(2*a3p/(5*mim_area))\} MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 2950 40 0 0 {name=l3pb1 lab=y3p}
C {devices/lab_pin.sym} 2950 100 0 0 {name=l3pb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 -70 0 0 {name=R3PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -100 0 0 {name=l3px1 lab=x3p}
C {devices/lab_pin.sym} 3100 -40 0 0 {name=l3px2 lab=rng}
C {devices/lab_pin.sym} 3080 -70 0 0 {name=l3px3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 50 0 0 {name=R3PY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 20 0 0 {name=l3py1 lab=y3p}
C {devices/lab_pin.sym} 3100 80 0 0 {name=l3py2 lab=rng}
C {devices/lab_pin.sym} 3080 50 0 0 {name=l3py3 lab=VSS}
T {first series arm} 2700 230 0 0 0.2 0.2 {}
C {ind_q10.sym} 2700 300 0 0 {name=L3A l=\{l_3s\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l3s1 lab=B3}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l3s2 lab=m3}
T {middle arm} 2800 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=C3M model=cap_mim_m3_1 W=\{sqrt(o3m/mim_area)\} L=\{sqrt(o3m/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l3m1 lab=m3}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l3m2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 300 0 0 {name=C3MA model=cap_mim_m3_1 W=\{sqrt(2*a3m/(4*mim_area))\} L=\{sqrt(2*a3m/(4*mim_area))\} MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2950 270 0 0 {name=l3ma1 lab=m3}
C {devices/lab_pin.sym} 2950 330 0 0 {name=l3ma2 lab=x3m}
C {sky130_fd_pr/nfet_01v8.sym} 2930 410 0 0 {name=M3M W=\{ron_um*wl*a3m*q_sw\} L=0.15 nf=56 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2950 380 0 0 {name=l3mm1 lab=x3m}
C {devices/lab_pin.sym} 2910 410 0 0 {name=l3mm2 lab=rangeb}
C {devices/lab_pin.sym} 2950 440 0 0 {name=l3mm3 lab=y3m}
C {devices/lab_pin.sym} 2950 410 0 0 {name=l3mm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 520 0 0 {name=C3MB model=cap_mim_m3_1 W=\{sqrt(2*a3m/(4*mim_area))\} L=\{sqrt(2*a3m/(4*mim_area))\} MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2950 490 0 0 {name=l3mb1 lab=y3m}
C {devices/lab_pin.sym} 2950 550 0 0 {name=l3mb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 380 0 0 {name=R3MX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 350 0 0 {name=l3mx1 lab=x3m}
C {devices/lab_pin.sym} 3100 410 0 0 {name=l3mx2 lab=rng}
C {devices/lab_pin.sym} 3080 380 0 0 {name=l3mx3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 500 0 0 {name=R3MY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 470 0 0 {name=l3my1 lab=y3m}
C {devices/lab_pin.sym} 3100 530 0 0 {name=l3my2 lab=rng}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l3my3 lab=VSS}
T {second series arm} 2700 680 0 0 0.2 0.2 {}
C {ind_q10.sym} 2700 750 0 0 {name=L3B l=\{l_3s\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2700 720 0 0 {name=l3t1 lab=m3}
C {devices/lab_pin.sym} 2700 780 0 0 {name=l3t2 lab=st}
T {Star: the four star-side arms and the antenna section's star arm as one tank} 3600 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 3600 -150 0 0 {name=LST l=\{l_st\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -180 0 0 {name=lsta lab=st}
C {devices/lab_pin.sym} 3600 -120 0 0 {name=lstb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -150 0 0 {name=CST model=cap_mim_m3_1 W=\{sqrt(ost/(2*mim_area))\} L=\{sqrt(ost/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -180 0 0 {name=lst1 lab=st}
C {devices/lab_pin.sym} 3700 -120 0 0 {name=lst2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 -150 0 0 {name=CSTA model=cap_mim_m3_1 W=\{sqrt(2*ast/(2*mim_area))\} L=\{sqrt(2*ast/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3850 -180 0 0 {name=lsta1 lab=st}
C {devices/lab_pin.sym} 3850 -120 0 0 {name=lsta2 lab=xst}
C {sky130_fd_pr/nfet_01v8.sym} 3830 -40 0 0 {name=MST W=\{ron_um*wl*ast*q_sw\} L=0.15 nf=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3850 -70 0 0 {name=lstm1 lab=xst}
C {devices/lab_pin.sym} 3810 -40 0 0 {name=lstm2 lab=rangeb}
C {devices/lab_pin.sym} 3850 -10 0 0 {name=lstm3 lab=yst}
C {devices/lab_pin.sym} 3850 -40 0 0 {name=lstm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 70 0 0 {name=CSTB model=cap_mim_m3_1 W=\{sqrt(2*ast/(2*mim_area))\} L=\{sqrt(2*ast/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3850 40 0 0 {name=lstb1 lab=yst}
C {devices/lab_pin.sym} 3850 100 0 0 {name=lstb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 -70 0 0 {name=RSTX W=0.35 L=\{(r_st-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -100 0 0 {name=lstx1 lab=xst}
C {devices/lab_pin.sym} 4000 -40 0 0 {name=lstx2 lab=rng}
C {devices/lab_pin.sym} 3980 -70 0 0 {name=lstx3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 50 0 0 {name=RSTY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 20 0 0 {name=lsty1 lab=yst}
C {devices/lab_pin.sym} 4000 80 0 0 {name=lsty2 lab=rng}
C {devices/lab_pin.sym} 3980 50 0 0 {name=lsty3 lab=VSS}
T {Antenna section: series inductor and the ANT arm} 3600 230 0 0 0.3 0.3 {}
C {ind_q10.sym} 3600 300 0 0 {name=LA l=\{l_a\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 3600 270 0 0 {name=laa lab=st}
C {devices/lab_pin.sym} 3600 330 0 0 {name=lab lab=ANT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 300 0 0 {name=CAN model=cap_mim_m3_1 W=\{sqrt(oan/mim_area)\} L=\{sqrt(oan/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 270 0 0 {name=lan1 lab=ANT}
C {devices/lab_pin.sym} 3700 330 0 0 {name=lan2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 300 0 0 {name=CANA model=cap_mim_m3_1 W=\{sqrt(2*aan/(7*mim_area))\} L=\{sqrt(2*aan/(7*mim_area))\} MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 3850 270 0 0 {name=lana1 lab=ANT}
C {devices/lab_pin.sym} 3850 330 0 0 {name=lana2 lab=xan}
C {sky130_fd_pr/nfet_01v8.sym} 3830 410 0 0 {name=MAN W=\{ron_um*wl*aan*q_sw\} L=0.15 nf=96 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3850 380 0 0 {name=lanm1 lab=xan}
C {devices/lab_pin.sym} 3810 410 0 0 {name=lanm2 lab=rangeb}
C {devices/lab_pin.sym} 3850 440 0 0 {name=lanm3 lab=yan}
C {devices/lab_pin.sym} 3850 410 0 0 {name=lanm4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 520 0 0 {name=CANB model=cap_mim_m3_1 W=\{sqrt(2*aan/(7*mim_area))\} L=\{sqrt(2*aan/(7*mim_area))\} MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 3850 490 0 0 {name=lanb1 lab=yan}
C {devices/lab_pin.sym} 3850 550 0 0 {name=lanb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 380 0 0 {name=RANX W=0.35 L=\{(r_an-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 350 0 0 {name=lanx1 lab=xan}
C {devices/lab_pin.sym} 4000 410 0 0 {name=lanx2 lab=rng}
C {devices/lab_pin.sym} 3980 380 0 0 {name=lanx3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 500 0 0 {name=RANY W=0.35 L=\{(r_y-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 470 0 0 {name=lany1 lab=yan}
C {devices/lab_pin.sym} 4000 530 0 0 {name=lany2 lab=rng}
C {devices/lab_pin.sym} 3980 500 0 0 {name=lany3 lab=VSS}
