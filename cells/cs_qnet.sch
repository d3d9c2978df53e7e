v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs_qnet: quadrature network from B0..B3 to ANT} -3000 -1120 0 0 0.4 0.4 {}
T {Values come from the .param lines below, and cells/cs_qnet_design.py prints the free choices} -3000 -1070 0 0 0.2 0.2 {}
C {devices/iopin.sym} -3000 -1000 0 0 {name=p0 lab=B0}
C {devices/iopin.sym} -3000 -980 0 0 {name=p1 lab=B1}
C {devices/iopin.sym} -3000 -960 0 0 {name=p2 lab=B2}
C {devices/iopin.sym} -3000 -940 0 0 {name=p3 lab=B3}
C {devices/iopin.sym} -3000 -920 0 0 {name=p4 lab=ANT}
C {devices/ipin.sym} -3000 -900 0 0 {name=p5 lab=RANGE}
C {devices/iopin.sym} -3000 -880 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -3000 -860 0 0 {name=p7 lab=VSS}
C {devices/code_shown.sym} -3000 -800 0 0 {name=sections only_toplevel=false value="
* band centres
* fl sits below the low band's 440 MHz centre (cells/cs_qnet_design.py)
.param pi_=3.141592653589793
.param fh=910e6 fl=425e6 wh=\{2*pi_*fh\} wl=\{2*pi_*fl\}

* branch level
* The forward load of a 25 % four-path switch on the COM level r_com sets the high band. Every
* inductor is fixed, so the low-band level scales with f0 and each section keeps its angle.
.param r_com=40 r_ant=50 rh=\{r_com*pi_*pi_/2\} rl=\{rh*fl/fh\}
.param t45=\{tan(pi_/8)\} t67=\{tan(3*pi_/16)\} s45=\{sin(pi_/4)\} s67=\{sin(3*pi_/8)\}

* ind_q10 susceptance
* An ind_q10 of l reads kl/(w l), with its series resistance taken from the model's Q at each band centre.
.param ind_fa=400e6 ind_fb=960e6
.param q_ind_h=\{10*(ind_fa + ind_fb)*fh/(ind_fa*ind_fb)\} q_ind_l=\{10*(ind_fa + ind_fb)*fl/(ind_fa*ind_fb)\}
.param kl_h=\{1/(1 + 1/(q_ind_h*q_ind_h))\} kl_l=\{1/(1 + 1/(q_ind_l*q_ind_l))\}

* band switch per um
* benches/qnet_bank.sp at the bias lines' levels, Ron at ss_hot and each terminal's capacitance to VSS at tt
.param ron_um=1717 con_um=1.1877e-15 coff_um=5.2581e-16 mim_area=2e-15
* Q of a closed switch in its bank at fl (fh for the ANT bank), from cells/cs_qnet_design.py
.param q_sw=30

* bank factors per unit of addition
* A bank adds add through a switch ron_um*w*q_sw*add wide, so the switch's capacitance scales with add.
* Open, each half (2 add) is in series with coff to VSS. Closed, the switch joins the halves with both
* terminals' con to VSS. Ron is left out, which moves these factors by 0.1 %.
.param u_on=\{con_um*ron_um*wl*q_sw\} u_off=\{coff_um*ron_um*wl*q_sw\}
.param k_on=\{(1 + u_on)/(1 + u_on/2)\} k_off=\{u_off/(1 + u_off/2)\}
.param k_series=\{1/(1 + u_on/2)\} k_side=\{u_on/(1 + u_on/2)\}
* ANT bank, closed in the high band
.param ua_on=\{u_on*fh/fl\} ua_off=\{u_off*fh/fl\}
.param ka_on=\{(1 + ua_on)/(1 + ua_on/2)\} ka_off=\{ua_off/(1 + ua_off/2)\}

* high-pass series arms
.param c0s_h=\{1/(wh*rh*s67)\} c0s_l=\{1/(wl*rl*s67)\} add_0s=\{(c0s_l - c0s_h)/k_series\}
.param c1s_h=\{1/(wh*rh*s45)\} c1s_l=\{1/(wl*rl*s45)\} add_1s=\{(c1s_l - c1s_h)/k_series\}

* low-pass series arms
.param l_2s=\{rh*s45/wh\} l_3s=\{rh*s67/wh\}

* antenna section
* One series MIM serves both bands, so sin(theta) grows by (fh/fl)^1.5 in the low band.
* th_h from cells/cs_qnet_design.py
.param rst_h=\{rh/4\} rst_l=\{rl/4\}
.param th_h=\{12*pi_/180\} th_l=\{asin(sin(th_h)*pow(fh/fl, 1.5))\}
.param x_ah=\{sqrt(rst_h*r_ant)*sin(th_h)\} x_al=\{x_ah*wh/wl\} c_a=\{1/(wh*x_ah)\}
.param bst_h=\{(1 - sqrt(r_ant/rst_h)*cos(th_h))/x_ah\} bst_l=\{(1 - sqrt(r_ant/rst_l)*cos(th_l))/x_al\}
.param ban_h=\{(1 - sqrt(rst_h/r_ant)*cos(th_h))/x_ah\} ban_l=\{(1 - sqrt(rst_l/r_ant)*cos(th_l))/x_al\}

* needs of the high-pass nodes
* the open and closed series banks load their ends
.param n0p_h=\{-t67/rh - wh*k_off*add_0s\} n0p_l=\{-t67/rl - wl*k_side*add_0s\}
.param n1p_h=\{-t45/rh - wh*k_off*add_1s\} n1p_l=\{-t45/rl - wl*k_side*add_1s\}
.param nst_h=\{-bst_h - wh*k_off*(add_0s + add_1s)\} nst_l=\{-bst_l - wl*k_side*(add_0s + add_1s)\}

* shunt inductors
* Each is m_if over the largest inverse inductance that its node needs. Where that would leave an
* open bank more capacitance than the node takes in the high band, the fit (the inverse inductance
* at which the open bank alone makes it up) sets it instead, again with m_if.
* m_if from cells/cs_qnet_design.py
.param m_if=1.03
.param g_on=\{kl_h*k_on/(wh*wh) - k_off*kl_l/(wl*wl)\}

* IF return, one value at every switch node
.param il_0p=\{-wh*n0p_h\}
.param fit_0p=\{(k_off*n0p_l/wl - k_on*n0p_h/wh)/g_on\} fit_1p=\{(k_off*n1p_l/wl - k_on*n1p_h/wh)/g_on\}
.param fit_if=\{fit_0p > fit_1p ? fit_0p : fit_1p\}
.param il_if=\{m_if*il_0p > fit_if ? m_if*il_0p : m_if*fit_if\} l_if=\{1/il_if\} l_0m=\{l_if/2\}

* star, where the branch arms cancel
.param il_arm=\{-wh*nst_h\} fit_st=\{(k_off*nst_l/wl - k_on*nst_h/wh)/g_on\}
.param il_st=\{m_if*il_arm > fit_st ? m_if*il_arm : m_if*fit_st\} l_st=\{1/il_st\}

* ANT, the low band's arm
.param il_ant=\{ban_h*wh > ban_l*wl ? ban_h*wh : ban_l*wl\}
.param fit_an=\{(ka_on*ban_l/wl - ka_off*ban_h/wh)/(ka_on*kl_l/(wl*wl) - ka_off*kl_h/(wh*wh))\}
.param il_an=\{m_if*il_ant > fit_an ? m_if*il_ant : m_if*fit_an\} l_an=\{1/il_an\}

* node capacitance per band
.param c0p_h=\{(n0p_h + kl_h*il_if/wh)/wh\} c0p_l=\{(n0p_l + kl_l*il_if/wl)/wl\}
.param c1p_h=\{(n1p_h + kl_h*il_if/wh)/wh\} c1p_l=\{(n1p_l + kl_l*il_if/wl)/wl\}
.param c2p_h=\{(t45/rh + kl_h*il_if/wh)/wh\} c2p_l=\{(t45/rl + kl_l*il_if/wl)/wl\}
.param c3p_h=\{(t67/rh + kl_h*il_if/wh)/wh\} c3p_l=\{(t67/rl + kl_l*il_if/wl)/wl\}
.param c0m_h=\{2*c0p_h\} c0m_l=\{2*c0p_l\}
.param c3m_h=\{2*t67/(wh*rh)\} c3m_l=\{2*t67/(wl*rl)\}
.param cst_h=\{(nst_h + kl_h*il_st/wh)/wh\} cst_l=\{(nst_l + kl_l*il_st/wl)/wl\}
.param can_h=\{(kl_h*il_an/wh - ban_h)/wh\} can_l=\{(kl_l*il_an/wl - ban_l)/wl\}

* shunt banks, addition a and fixed MIM o
.param a0p=\{(c0p_l - c0p_h)/(k_on - k_off)\} o0p=\{c0p_h - k_off*a0p\}
.param a1p=\{(c1p_l - c1p_h)/(k_on - k_off)\} o1p=\{c1p_h - k_off*a1p\}
.param a2p=\{(c2p_l - c2p_h)/(k_on - k_off)\} o2p=\{c2p_h - k_off*a2p\}
.param a3p=\{(c3p_l - c3p_h)/(k_on - k_off)\} o3p=\{c3p_h - k_off*a3p\}
.param a0m=\{(c0m_l - c0m_h)/(k_on - k_off)\} o0m=\{c0m_h - k_off*a0m\}
.param a3m=\{(c3m_l - c3m_h)/(k_on - k_off)\} o3m=\{c3m_h - k_off*a3m\}
.param ast=\{(cst_l - cst_h)/(k_on - k_off)\} ost=\{cst_h - k_off*ast\}
.param aan=\{(can_h - can_l)/(ka_on - ka_off)\} oan=\{can_l - ka_off*aan\}

* bias lines
* Every bank terminal hangs from its line through r_b. A line sits at bias_off*VDD while its banks
* are open and at bias_on*VDD while they are closed. With 0.6 V of swing an open switch (gate at
* 0 V) sees at most bias_off*VDD + 0.6 V, and its channel's trough stays 0.21 V above the gate at
* 1.62 V. A closed one sees VDD*(1 - bias_on) plus its terminals' swing (cells/cs_qnet_design.py).
.param bias_on=0.2 bias_off=0.5
* both lines together draw i_bias from VDD at 1.8 V
.param i_bias=5e-6
.param r_line=\{(bias_on*(1 - bias_on) + bias_off*(1 - bias_off))*1.8/i_bias\}
.param r_range=\{r_line/(bias_off - bias_on)\} r_vdd=\{r_line/bias_on\} r_vss=\{r_line/(1 - bias_off)\}
* 500 times the branch level, 0.2 % of a node's power each
.param r_b=\{500*rh\}
* poly resistor per um and its heads at tt from benches/qnet_bank.sp
.param rpoly_um=994.9 rpoly_end=963.3

* gate MIMs
* They hold rangeb and rng against the closed switches' channels. The low-band banks swing in many
* phases and partly cancel, so three times their terminal capacitance will do. The ANT bank's
* channel follows ANT alone, so rng takes ten times.
.param w_low=\{ron_um*wl*q_sw*(2*add_0s + add_1s + a0p + a1p + a2p + a3p + a0m + a3m + ast)\}
.param c_rangeb=\{3*con_um*w_low\} c_rng=\{10*con_um*ron_um*wh*q_sw*aan\}
"}
T {RANGE decode} -400 -300 0 0 0.3 0.3 {}
T {rangeb closes the low-band banks, rng the ANT bank} -400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MRN1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=lmrn1d lab=rangeb}
C {devices/lab_pin.sym} -320 0 0 0 {name=lmrn1g lab=RANGE}
C {devices/lab_pin.sym} -280 30 0 0 {name=lmrn1s lab=VSS}
C {devices/lab_pin.sym} -280 0 0 0 {name=lmrn1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MRP1 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=lmrp1d lab=rangeb}
C {devices/lab_pin.sym} -320 -100 0 0 {name=lmrp1g lab=RANGE}
C {devices/lab_pin.sym} -280 -70 0 0 {name=lmrp1s lab=VDD}
C {devices/lab_pin.sym} -280 -100 0 0 {name=lmrp1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=MRN2 W=4 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -30 0 0 {name=lmrn2d lab=rng}
C {devices/lab_pin.sym} -170 0 0 0 {name=lmrn2g lab=rangeb}
C {devices/lab_pin.sym} -130 30 0 0 {name=lmrn2s lab=VSS}
C {devices/lab_pin.sym} -130 0 0 0 {name=lmrn2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -100 0 0 {name=MRP2 W=8 L=0.15 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -130 0 0 {name=lmrp2d lab=rng}
C {devices/lab_pin.sym} -170 -100 0 0 {name=lmrp2g lab=rangeb}
C {devices/lab_pin.sym} -130 -70 0 0 {name=lmrp2s lab=VDD}
C {devices/lab_pin.sym} -130 -100 0 0 {name=lmrp2b lab=VDD}
T {Bias lines} -400 230 0 0 0.3 0.3 {}
T {each line is bias_off*VDD while its banks are off and bias_on*VDD while they are on} -400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 380 0 0 {name=RLR W=0.35 L=\{(r_range-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 350 0 0 {name=lrlra lab=rng}
C {devices/lab_pin.sym} -300 410 0 0 {name=lrlrb lab=bias_low}
C {devices/lab_pin.sym} -320 380 0 0 {name=lrlrc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -150 380 0 0 {name=RLV W=0.35 L=\{(r_vdd-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 350 0 0 {name=lrlva lab=VDD}
C {devices/lab_pin.sym} -150 410 0 0 {name=lrlvb lab=bias_low}
C {devices/lab_pin.sym} -170 380 0 0 {name=lrlvc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 380 0 0 {name=RLS W=0.35 L=\{(r_vss-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=lrlsa lab=bias_low}
C {devices/lab_pin.sym} 0 410 0 0 {name=lrlsb lab=VSS}
C {devices/lab_pin.sym} -20 380 0 0 {name=lrlsc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 620 0 0 {name=RHR W=0.35 L=\{(r_range-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 590 0 0 {name=lrhra lab=rangeb}
C {devices/lab_pin.sym} -300 650 0 0 {name=lrhrb lab=bias_high}
C {devices/lab_pin.sym} -320 620 0 0 {name=lrhrc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -150 620 0 0 {name=RHV W=0.35 L=\{(r_vdd-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 590 0 0 {name=lrhva lab=VDD}
C {devices/lab_pin.sym} -150 650 0 0 {name=lrhvb lab=bias_high}
C {devices/lab_pin.sym} -170 620 0 0 {name=lrhvc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=RHS W=0.35 L=\{(r_vss-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 590 0 0 {name=lrhsa lab=bias_high}
C {devices/lab_pin.sym} 0 650 0 0 {name=lrhsb lab=VSS}
C {devices/lab_pin.sym} -20 620 0 0 {name=lrhsc lab=VSS}
T {bias_low hangs from rng, so it is low while rangeb closes its banks} -400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 850 0 0 {name=CRB model=cap_mim_m3_1 W=\{sqrt(c_rangeb/(12*mim_area))\} L=\{sqrt(c_rangeb/(12*mim_area))\} MF=12 spiceprefix=X}
C {devices/lab_pin.sym} -300 820 0 0 {name=lcrba lab=rangeb}
C {devices/lab_pin.sym} -300 880 0 0 {name=lcrbb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 850 0 0 {name=CRG model=cap_mim_m3_1 W=\{sqrt(c_rng/(3*mim_area))\} L=\{sqrt(c_rng/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} -150 820 0 0 {name=lcrga lab=rng}
C {devices/lab_pin.sym} -150 880 0 0 {name=lcrgb lab=VSS}
T {the gate MIMs hold rangeb and rng still against the closed switches' channels} -400 930 0 0 0.2 0.2 {}
T {Branch 0, +135 degrees: two high-pass 67.5 degree sections} 900 -300 0 0 0.3 0.3 {}
T {every switch node has l_if to VSS, which returns the IF current} 900 -270 0 0 0.2 0.2 {}
T {In every bank each MIM half is 2 a, so the closed bank adds a, and the switch has a Q of q_sw.} 900 -250 0 0 0.2 0.2 {}
T {The fixed MIM beside a bank is what the open bank leaves of the high band's capacitance.} 900 -230 0 0 0.2 0.2 {}
C {ind_q10.sym} 900 -150 0 0 {name=L0 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 0 0 {name=ll0a lab=B0}
C {devices/lab_pin.sym} 900 -120 0 0 {name=ll0b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -150 0 0 {name=C0P model=cap_mim_m3_1 W=\{sqrt(o0p/mim_area)\} L=\{sqrt(o0p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=lc0pa lab=B0}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=lc0pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -150 0 0 {name=C0PA model=cap_mim_m3_1 W=\{sqrt(2*a0p/(2*mim_area))\} L=\{sqrt(2*a0p/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -180 0 0 {name=lc0paa lab=B0}
C {devices/lab_pin.sym} 1150 -120 0 0 {name=lc0pab lab=x0p}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -40 0 0 {name=M0P W=\{ron_um*wl*q_sw*a0p\} L=0.15 nf=18 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -70 0 0 {name=lm0pd lab=x0p}
C {devices/lab_pin.sym} 1110 -40 0 0 {name=lm0pg lab=rangeb}
C {devices/lab_pin.sym} 1150 -10 0 0 {name=lm0ps lab=y0p}
C {devices/lab_pin.sym} 1150 -40 0 0 {name=lm0pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 70 0 0 {name=C0PB model=cap_mim_m3_1 W=\{sqrt(2*a0p/(2*mim_area))\} L=\{sqrt(2*a0p/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1150 40 0 0 {name=lc0pba lab=y0p}
C {devices/lab_pin.sym} 1150 100 0 0 {name=lc0pbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -70 0 0 {name=R0PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=lr0pxa lab=x0p}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=lr0pxb lab=bias_low}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=lr0pxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 50 0 0 {name=R0PY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 20 0 0 {name=lr0pya lab=y0p}
C {devices/lab_pin.sym} 1300 80 0 0 {name=lr0pyb lab=bias_low}
C {devices/lab_pin.sym} 1280 50 0 0 {name=lr0pyc lab=VSS}
T {r_b to the bias line takes 0.2 % of the node's power} 1110 140 0 0 0.2 0.2 {}
T {first series arm: c0s_h for the high band, the series bank adds the low band's difference} 900 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C0A model=cap_mim_m3_1 W=\{sqrt(c0s_h/mim_area)\} L=\{sqrt(c0s_h/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=lc0aa lab=B0}
C {devices/lab_pin.sym} 900 330 0 0 {name=lc0ab lab=m0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 300 0 0 {name=C0AA model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(5*mim_area))\} L=\{sqrt(2*add_0s/(5*mim_area))\} MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 1150 270 0 0 {name=lc0aaa lab=B0}
C {devices/lab_pin.sym} 1150 330 0 0 {name=lc0aab lab=x0a}
C {sky130_fd_pr/nfet_01v8.sym} 1130 410 0 0 {name=M0A W=\{ron_um*wl*q_sw*add_0s\} L=0.15 nf=73 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 380 0 0 {name=lm0ad lab=x0a}
C {devices/lab_pin.sym} 1110 410 0 0 {name=lm0ag lab=rangeb}
C {devices/lab_pin.sym} 1150 440 0 0 {name=lm0as lab=y0a}
C {devices/lab_pin.sym} 1150 410 0 0 {name=lm0ab lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 520 0 0 {name=C0AB model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(5*mim_area))\} L=\{sqrt(2*add_0s/(5*mim_area))\} MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 1150 490 0 0 {name=lc0aba lab=y0a}
C {devices/lab_pin.sym} 1150 550 0 0 {name=lc0abb lab=m0}
C {sky130_fd_pr/res_high_po.sym} 1300 380 0 0 {name=R0AX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 350 0 0 {name=lr0axa lab=x0a}
C {devices/lab_pin.sym} 1300 410 0 0 {name=lr0axb lab=bias_low}
C {devices/lab_pin.sym} 1280 380 0 0 {name=lr0axc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 500 0 0 {name=R0AY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=lr0aya lab=y0a}
C {devices/lab_pin.sym} 1300 530 0 0 {name=lr0ayb lab=bias_low}
C {devices/lab_pin.sym} 1280 500 0 0 {name=lr0ayc lab=VSS}
T {middle arm: both sections' arms in one inductor, l_if/2} 900 680 0 0 0.2 0.2 {}
C {ind_q10.sym} 900 750 0 0 {name=L0M l=\{l_0m\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 900 720 0 0 {name=ll0ma lab=m0}
C {devices/lab_pin.sym} 900 780 0 0 {name=ll0mb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=C0M model=cap_mim_m3_1 W=\{sqrt(o0m/mim_area)\} L=\{sqrt(o0m/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 720 0 0 {name=lc0ma lab=m0}
C {devices/lab_pin.sym} 1000 780 0 0 {name=lc0mb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 750 0 0 {name=C0MA model=cap_mim_m3_1 W=\{sqrt(2*a0m/(3*mim_area))\} L=\{sqrt(2*a0m/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1150 720 0 0 {name=lc0maa lab=m0}
C {devices/lab_pin.sym} 1150 780 0 0 {name=lc0mab lab=x0m}
C {sky130_fd_pr/nfet_01v8.sym} 1130 860 0 0 {name=M0M W=\{ron_um*wl*q_sw*a0m\} L=0.15 nf=36 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 830 0 0 {name=lm0md lab=x0m}
C {devices/lab_pin.sym} 1110 860 0 0 {name=lm0mg lab=rangeb}
C {devices/lab_pin.sym} 1150 890 0 0 {name=lm0ms lab=y0m}
C {devices/lab_pin.sym} 1150 860 0 0 {name=lm0mb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 970 0 0 {name=C0MB model=cap_mim_m3_1 W=\{sqrt(2*a0m/(3*mim_area))\} L=\{sqrt(2*a0m/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1150 940 0 0 {name=lc0mba lab=y0m}
C {devices/lab_pin.sym} 1150 1000 0 0 {name=lc0mbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 830 0 0 {name=R0MX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 800 0 0 {name=lr0mxa lab=x0m}
C {devices/lab_pin.sym} 1300 860 0 0 {name=lr0mxb lab=bias_low}
C {devices/lab_pin.sym} 1280 830 0 0 {name=lr0mxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 950 0 0 {name=R0MY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 920 0 0 {name=lr0mya lab=y0m}
C {devices/lab_pin.sym} 1300 980 0 0 {name=lr0myb lab=bias_low}
C {devices/lab_pin.sym} 1280 950 0 0 {name=lr0myc lab=VSS}
T {second series arm} 900 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=C0B model=cap_mim_m3_1 W=\{sqrt(c0s_h/mim_area)\} L=\{sqrt(c0s_h/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=lc0ba lab=m0}
C {devices/lab_pin.sym} 900 1230 0 0 {name=lc0bb lab=st}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 1200 0 0 {name=C0BA model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(5*mim_area))\} L=\{sqrt(2*add_0s/(5*mim_area))\} MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 1150 1170 0 0 {name=lc0baa lab=m0}
C {devices/lab_pin.sym} 1150 1230 0 0 {name=lc0bab lab=x0b}
C {sky130_fd_pr/nfet_01v8.sym} 1130 1310 0 0 {name=M0B W=\{ron_um*wl*q_sw*add_0s\} L=0.15 nf=73 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 1280 0 0 {name=lm0bd lab=x0b}
C {devices/lab_pin.sym} 1110 1310 0 0 {name=lm0bg lab=rangeb}
C {devices/lab_pin.sym} 1150 1340 0 0 {name=lm0bs lab=y0b}
C {devices/lab_pin.sym} 1150 1310 0 0 {name=lm0bb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 1420 0 0 {name=C0BB model=cap_mim_m3_1 W=\{sqrt(2*add_0s/(5*mim_area))\} L=\{sqrt(2*add_0s/(5*mim_area))\} MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 1150 1390 0 0 {name=lc0bba lab=y0b}
C {devices/lab_pin.sym} 1150 1450 0 0 {name=lc0bbb lab=st}
C {sky130_fd_pr/res_high_po.sym} 1300 1280 0 0 {name=R0BX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=lr0bxa lab=x0b}
C {devices/lab_pin.sym} 1300 1310 0 0 {name=lr0bxb lab=bias_low}
C {devices/lab_pin.sym} 1280 1280 0 0 {name=lr0bxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1400 0 0 {name=R0BY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=lr0bya lab=y0b}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=lr0byb lab=bias_low}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=lr0byc lab=VSS}
T {Branch 1, +45 degrees: high-pass} 1800 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 1800 -150 0 0 {name=L1 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=ll1a lab=B1}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=ll1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -150 0 0 {name=C1P model=cap_mim_m3_1 W=\{sqrt(o1p/mim_area)\} L=\{sqrt(o1p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=lc1pa lab=B1}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=lc1pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -150 0 0 {name=C1PA model=cap_mim_m3_1 W=\{sqrt(2*a1p/(3*mim_area))\} L=\{sqrt(2*a1p/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -180 0 0 {name=lc1paa lab=B1}
C {devices/lab_pin.sym} 2050 -120 0 0 {name=lc1pab lab=x1p}
C {sky130_fd_pr/nfet_01v8.sym} 2030 -40 0 0 {name=M1P W=\{ron_um*wl*q_sw*a1p\} L=0.15 nf=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -70 0 0 {name=lm1pd lab=x1p}
C {devices/lab_pin.sym} 2010 -40 0 0 {name=lm1pg lab=rangeb}
C {devices/lab_pin.sym} 2050 -10 0 0 {name=lm1ps lab=y1p}
C {devices/lab_pin.sym} 2050 -40 0 0 {name=lm1pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 70 0 0 {name=C1PB model=cap_mim_m3_1 W=\{sqrt(2*a1p/(3*mim_area))\} L=\{sqrt(2*a1p/(3*mim_area))\} MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2050 40 0 0 {name=lc1pba lab=y1p}
C {devices/lab_pin.sym} 2050 100 0 0 {name=lc1pbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -70 0 0 {name=R1PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -100 0 0 {name=lr1pxa lab=x1p}
C {devices/lab_pin.sym} 2200 -40 0 0 {name=lr1pxb lab=bias_low}
C {devices/lab_pin.sym} 2180 -70 0 0 {name=lr1pxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 50 0 0 {name=R1PY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 20 0 0 {name=lr1pya lab=y1p}
C {devices/lab_pin.sym} 2200 80 0 0 {name=lr1pyb lab=bias_low}
C {devices/lab_pin.sym} 2180 50 0 0 {name=lr1pyc lab=VSS}
T {series arm} 1800 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C1S model=cap_mim_m3_1 W=\{sqrt(c1s_h/mim_area)\} L=\{sqrt(c1s_h/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=lc1sa lab=B1}
C {devices/lab_pin.sym} 1800 330 0 0 {name=lc1sb lab=st}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 300 0 0 {name=C1SA model=cap_mim_m3_1 W=\{sqrt(2*add_1s/(7*mim_area))\} L=\{sqrt(2*add_1s/(7*mim_area))\} MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 2050 270 0 0 {name=lc1saa lab=B1}
C {devices/lab_pin.sym} 2050 330 0 0 {name=lc1sab lab=x1s}
C {sky130_fd_pr/nfet_01v8.sym} 2030 410 0 0 {name=M1S W=\{ron_um*wl*q_sw*add_1s\} L=0.15 nf=95 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2050 380 0 0 {name=lm1sd lab=x1s}
C {devices/lab_pin.sym} 2010 410 0 0 {name=lm1sg lab=rangeb}
C {devices/lab_pin.sym} 2050 440 0 0 {name=lm1ss lab=y1s}
C {devices/lab_pin.sym} 2050 410 0 0 {name=lm1sb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 520 0 0 {name=C1SB model=cap_mim_m3_1 W=\{sqrt(2*add_1s/(7*mim_area))\} L=\{sqrt(2*add_1s/(7*mim_area))\} MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 2050 490 0 0 {name=lc1sba lab=y1s}
C {devices/lab_pin.sym} 2050 550 0 0 {name=lc1sbb lab=st}
C {sky130_fd_pr/res_high_po.sym} 2200 380 0 0 {name=R1SX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 350 0 0 {name=lr1sxa lab=x1s}
C {devices/lab_pin.sym} 2200 410 0 0 {name=lr1sxb lab=bias_low}
C {devices/lab_pin.sym} 2180 380 0 0 {name=lr1sxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 500 0 0 {name=R1SY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=lr1sya lab=y1s}
C {devices/lab_pin.sym} 2200 530 0 0 {name=lr1syb lab=bias_low}
C {devices/lab_pin.sym} 2180 500 0 0 {name=lr1syc lab=VSS}
T {Branch 2, -45 degrees: low-pass} 2700 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 2700 -150 0 0 {name=L2 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -180 0 0 {name=ll2a lab=B2}
C {devices/lab_pin.sym} 2700 -120 0 0 {name=ll2b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -150 0 0 {name=C2P model=cap_mim_m3_1 W=\{sqrt(o2p/mim_area)\} L=\{sqrt(o2p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -180 0 0 {name=lc2pa lab=B2}
C {devices/lab_pin.sym} 2800 -120 0 0 {name=lc2pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -150 0 0 {name=C2PA model=cap_mim_m3_1 W=\{sqrt(2*a2p/(6*mim_area))\} L=\{sqrt(2*a2p/(6*mim_area))\} MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -180 0 0 {name=lc2paa lab=B2}
C {devices/lab_pin.sym} 2950 -120 0 0 {name=lc2pab lab=x2p}
C {sky130_fd_pr/nfet_01v8.sym} 2930 -40 0 0 {name=M2P W=\{ron_um*wl*q_sw*a2p\} L=0.15 nf=91 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -70 0 0 {name=lm2pd lab=x2p}
C {devices/lab_pin.sym} 2910 -40 0 0 {name=lm2pg lab=rangeb}
C {devices/lab_pin.sym} 2950 -10 0 0 {name=lm2ps lab=y2p}
C {devices/lab_pin.sym} 2950 -40 0 0 {name=lm2pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 70 0 0 {name=C2PB model=cap_mim_m3_1 W=\{sqrt(2*a2p/(6*mim_area))\} L=\{sqrt(2*a2p/(6*mim_area))\} MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 2950 40 0 0 {name=lc2pba lab=y2p}
C {devices/lab_pin.sym} 2950 100 0 0 {name=lc2pbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 -70 0 0 {name=R2PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -100 0 0 {name=lr2pxa lab=x2p}
C {devices/lab_pin.sym} 3100 -40 0 0 {name=lr2pxb lab=bias_low}
C {devices/lab_pin.sym} 3080 -70 0 0 {name=lr2pxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 50 0 0 {name=R2PY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 20 0 0 {name=lr2pya lab=y2p}
C {devices/lab_pin.sym} 3100 80 0 0 {name=lr2pyb lab=bias_low}
C {devices/lab_pin.sym} 3080 50 0 0 {name=lr2pyc lab=VSS}
T {series arm: the same inductor serves both bands} 2700 230 0 0 0.2 0.2 {}
C {ind_q10.sym} 2700 300 0 0 {name=L2S l=\{l_2s\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=ll2sa lab=B2}
C {devices/lab_pin.sym} 2700 330 0 0 {name=ll2sb lab=st}
T {Branch 3, -135 degrees: two low-pass 67.5 degree sections} 3600 -300 0 0 0.3 0.3 {}
C {ind_q10.sym} 3600 -150 0 0 {name=L3 l=\{l_if\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -180 0 0 {name=ll3a lab=B3}
C {devices/lab_pin.sym} 3600 -120 0 0 {name=ll3b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -150 0 0 {name=C3P model=cap_mim_m3_1 W=\{sqrt(o3p/mim_area)\} L=\{sqrt(o3p/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -180 0 0 {name=lc3pa lab=B3}
C {devices/lab_pin.sym} 3700 -120 0 0 {name=lc3pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 -150 0 0 {name=C3PA model=cap_mim_m3_1 W=\{sqrt(2*a3p/(7*mim_area))\} L=\{sqrt(2*a3p/(7*mim_area))\} MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 3850 -180 0 0 {name=lc3paa lab=B3}
C {devices/lab_pin.sym} 3850 -120 0 0 {name=lc3pab lab=x3p}
C {sky130_fd_pr/nfet_01v8.sym} 3830 -40 0 0 {name=M3P W=\{ron_um*wl*q_sw*a3p\} L=0.15 nf=107 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3850 -70 0 0 {name=lm3pd lab=x3p}
C {devices/lab_pin.sym} 3810 -40 0 0 {name=lm3pg lab=rangeb}
C {devices/lab_pin.sym} 3850 -10 0 0 {name=lm3ps lab=y3p}
C {devices/lab_pin.sym} 3850 -40 0 0 {name=lm3pb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 70 0 0 {name=C3PB model=cap_mim_m3_1 W=\{sqrt(2*a3p/(7*mim_area))\} L=\{sqrt(2*a3p/(7*mim_area))\} MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 3850 40 0 0 {name=lc3pba lab=y3p}
C {devices/lab_pin.sym} 3850 100 0 0 {name=lc3pbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 -70 0 0 {name=R3PX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -100 0 0 {name=lr3pxa lab=x3p}
C {devices/lab_pin.sym} 4000 -40 0 0 {name=lr3pxb lab=bias_low}
C {devices/lab_pin.sym} 3980 -70 0 0 {name=lr3pxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 50 0 0 {name=R3PY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 20 0 0 {name=lr3pya lab=y3p}
C {devices/lab_pin.sym} 4000 80 0 0 {name=lr3pyb lab=bias_low}
C {devices/lab_pin.sym} 3980 50 0 0 {name=lr3pyc lab=VSS}
T {first series arm} 3600 230 0 0 0.2 0.2 {}
C {ind_q10.sym} 3600 300 0 0 {name=L3A l=\{l_3s\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 3600 270 0 0 {name=ll3aa lab=B3}
C {devices/lab_pin.sym} 3600 330 0 0 {name=ll3ab lab=m3}
T {middle arm: capacitive in both bands, so no inductor} 3600 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 750 0 0 {name=C3M model=cap_mim_m3_1 W=\{sqrt(o3m/mim_area)\} L=\{sqrt(o3m/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 720 0 0 {name=lc3ma lab=m3}
C {devices/lab_pin.sym} 3700 780 0 0 {name=lc3mb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 750 0 0 {name=C3MA model=cap_mim_m3_1 W=\{sqrt(2*a3m/(6*mim_area))\} L=\{sqrt(2*a3m/(6*mim_area))\} MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 3850 720 0 0 {name=lc3maa lab=m3}
C {devices/lab_pin.sym} 3850 780 0 0 {name=lc3mab lab=x3m}
C {sky130_fd_pr/nfet_01v8.sym} 3830 860 0 0 {name=M3M W=\{ron_um*wl*q_sw*a3m\} L=0.15 nf=83 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3850 830 0 0 {name=lm3md lab=x3m}
C {devices/lab_pin.sym} 3810 860 0 0 {name=lm3mg lab=rangeb}
C {devices/lab_pin.sym} 3850 890 0 0 {name=lm3ms lab=y3m}
C {devices/lab_pin.sym} 3850 860 0 0 {name=lm3mb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 970 0 0 {name=C3MB model=cap_mim_m3_1 W=\{sqrt(2*a3m/(6*mim_area))\} L=\{sqrt(2*a3m/(6*mim_area))\} MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 3850 940 0 0 {name=lc3mba lab=y3m}
C {devices/lab_pin.sym} 3850 1000 0 0 {name=lc3mbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 830 0 0 {name=R3MX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 800 0 0 {name=lr3mxa lab=x3m}
C {devices/lab_pin.sym} 4000 860 0 0 {name=lr3mxb lab=bias_low}
C {devices/lab_pin.sym} 3980 830 0 0 {name=lr3mxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 950 0 0 {name=R3MY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 920 0 0 {name=lr3mya lab=y3m}
C {devices/lab_pin.sym} 4000 980 0 0 {name=lr3myb lab=bias_low}
C {devices/lab_pin.sym} 3980 950 0 0 {name=lr3myc lab=VSS}
T {second series arm} 3600 1130 0 0 0.2 0.2 {}
C {ind_q10.sym} 3600 1200 0 0 {name=L3B l=\{l_3s\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1170 0 0 {name=ll3ba lab=m3}
C {devices/lab_pin.sym} 3600 1230 0 0 {name=ll3bb lab=st}
T {Star: the branch arms cancel} 4500 -300 0 0 0.3 0.3 {}
T {l_st tunes out the antenna section's star arm and the open series banks in the high band} 4500 -270 0 0 0.2 0.2 {}
C {ind_q10.sym} 4500 -150 0 0 {name=LST l=\{l_st\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -180 0 0 {name=llsta lab=st}
C {devices/lab_pin.sym} 4500 -120 0 0 {name=llstb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -150 0 0 {name=CST model=cap_mim_m3_1 W=\{sqrt(ost/mim_area)\} L=\{sqrt(ost/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -180 0 0 {name=lcsta lab=st}
C {devices/lab_pin.sym} 4600 -120 0 0 {name=lcstb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4750 -150 0 0 {name=CSTA model=cap_mim_m3_1 W=\{sqrt(2*ast/(8*mim_area))\} L=\{sqrt(2*ast/(8*mim_area))\} MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 4750 -180 0 0 {name=lcstaa lab=st}
C {devices/lab_pin.sym} 4750 -120 0 0 {name=lcstab lab=xst}
C {sky130_fd_pr/nfet_01v8.sym} 4730 -40 0 0 {name=MST W=\{ron_um*wl*q_sw*ast\} L=0.15 nf=123 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4750 -70 0 0 {name=lmstd lab=xst}
C {devices/lab_pin.sym} 4710 -40 0 0 {name=lmstg lab=rangeb}
C {devices/lab_pin.sym} 4750 -10 0 0 {name=lmsts lab=yst}
C {devices/lab_pin.sym} 4750 -40 0 0 {name=lmstb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4750 70 0 0 {name=CSTB model=cap_mim_m3_1 W=\{sqrt(2*ast/(8*mim_area))\} L=\{sqrt(2*ast/(8*mim_area))\} MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 4750 40 0 0 {name=lcstba lab=yst}
C {devices/lab_pin.sym} 4750 100 0 0 {name=lcstbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 -70 0 0 {name=RSTX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 -100 0 0 {name=lrstxa lab=xst}
C {devices/lab_pin.sym} 4900 -40 0 0 {name=lrstxb lab=bias_low}
C {devices/lab_pin.sym} 4880 -70 0 0 {name=lrstxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 50 0 0 {name=RSTY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 20 0 0 {name=lrstya lab=yst}
C {devices/lab_pin.sym} 4900 80 0 0 {name=lrstyb lab=bias_low}
C {devices/lab_pin.sym} 4880 50 0 0 {name=lrstyc lab=VSS}
T {Antenna section: high-pass L, one series MIM for both bands} 4500 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 450 0 0 {name=CA model=cap_mim_m3_1 W=\{sqrt(c_a/(11*mim_area))\} L=\{sqrt(c_a/(11*mim_area))\} MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 4500 420 0 0 {name=lcaa lab=st}
C {devices/lab_pin.sym} 4500 480 0 0 {name=lcab lab=ANT}
T {c_a sets the high band's angle th_h, and the low band's angle follows from it} 4500 520 0 0 0.2 0.2 {}
T {l_an is the low band's ANT arm, and the bank trims it in the high band} 4500 560 0 0 0.2 0.2 {}
C {ind_q10.sym} 4500 700 0 0 {name=LAN l=\{l_an\} fa=400e6 fb=960e6 spiceprefix=X}
C {devices/lab_pin.sym} 4500 670 0 0 {name=llana lab=ANT}
C {devices/lab_pin.sym} 4500 730 0 0 {name=llanb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 700 0 0 {name=CAN model=cap_mim_m3_1 W=\{sqrt(oan/mim_area)\} L=\{sqrt(oan/mim_area)\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 670 0 0 {name=lcana lab=ANT}
C {devices/lab_pin.sym} 4600 730 0 0 {name=lcanb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4750 700 0 0 {name=CANA model=cap_mim_m3_1 W=\{sqrt(2*aan/(2*mim_area))\} L=\{sqrt(2*aan/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4750 670 0 0 {name=lcanaa lab=ANT}
C {devices/lab_pin.sym} 4750 730 0 0 {name=lcanab lab=xan}
C {sky130_fd_pr/nfet_01v8.sym} 4730 810 0 0 {name=MAN W=\{ron_um*wh*q_sw*aan\} L=0.15 nf=48 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4750 780 0 0 {name=lmand lab=xan}
C {devices/lab_pin.sym} 4710 810 0 0 {name=lmang lab=rng}
C {devices/lab_pin.sym} 4750 840 0 0 {name=lmans lab=yan}
C {devices/lab_pin.sym} 4750 810 0 0 {name=lmanb lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4750 920 0 0 {name=CANB model=cap_mim_m3_1 W=\{sqrt(2*aan/(2*mim_area))\} L=\{sqrt(2*aan/(2*mim_area))\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4750 890 0 0 {name=lcanba lab=yan}
C {devices/lab_pin.sym} 4750 950 0 0 {name=lcanbb lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 780 0 0 {name=RANX W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 750 0 0 {name=lranxa lab=xan}
C {devices/lab_pin.sym} 4900 810 0 0 {name=lranxb lab=bias_high}
C {devices/lab_pin.sym} 4880 780 0 0 {name=lranxc lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 900 0 0 {name=RANY W=0.35 L=\{(r_b-rpoly_end)/rpoly_um\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 870 0 0 {name=lranya lab=yan}
C {devices/lab_pin.sym} 4900 930 0 0 {name=lranyb lab=bias_high}
C {devices/lab_pin.sym} 4880 900 0 0 {name=lranyc lab=VSS}
T {on in the high band, so its switch is sized at fh} 4710 990 0 0 0.2 0.2 {}
