* cadmus-split model parameters: switch conductance over the fM period, from the clock path

.include spice/cadmus_split.spice

* band and fpos each get a plain param before use
.param high={band}
.param position={fpos}
.param f0={high > 0.5 ? 910e6 + 50e6*position : 440e6 + 40e6*position}
.param fm={f0 - 20e6}
.param fclk={2*fm}
.param a_clk={sqrt(8*50*1e-3)}

* The bank sees +dv across every switch for two periods, then -dv for two more. The difference of
* the two windows, one period apart from the step, drops the charge that the gate edges push into
* the channel, which is the same in both.
.param dv=5m
.param per={1/fm}
.param t_a={30n}
.param t_step={t_a + 2.25*per}
.param t_b={t_a + 3*per}
.param t_stop={t_b + 2*per + 100p}

VDD vdd 0 pwl(0 0 2n {vdd})
VEN en 0 pwl(0 0 2n {vdd})

VCLKP clkp_src 0 sin(0 {a_clk} {fclk})
RCLKP clkp_src clkp 50
VCLKN clkn_src 0 sin(0 {-a_clk} {fclk})
RCLKN clkn_src clkn 50

xdiv clkp clkn en eno p0 p1 p2 p3 vdd 0 cs_div2
xdrv p0 p1 p2 p3 g0 g1 g2 g3 vdd 0 cs_clkdrv
xsw g0 g1 g2 g3 sw_com sw_b0 sw_b1 sw_b2 sw_b3 0 cs_swbank
CENO eno 0 50f

* switch path resistance, as in the top cell
rw_com com sw_com {rw_com_ohm}
rw_b0 sw_b0 b0 {rw_b0_ohm}
rw_b1 sw_b1 b1 {rw_b1_ohm}
rw_b2 sw_b2 b2 {rw_b2_ohm}
rw_b3 sw_b3 b3 {rw_b3_ohm}

* wire loads of the clock path, as in the top cell
cw_p0 p0 0 6f
cw_p1 p1 0 6f
cw_p2 p2 0 6f
cw_p3 p3 0 6f
cw_g0 g0 0 20f
cw_g1 g1 0 20f
cw_g2 g2 0 20f
cw_g3 g3 0 20f

* channel at its 0 V level, as the IF-return inductors hold it
VCOM com 0 0
VB0 b0 0 pwl(0 {dv} {t_step} {dv} {t_step + 10p} {-dv})
VB1 b1 0 pwl(0 {dv} {t_step} {dv} {t_step + 10p} {-dv})
VB2 b2 0 pwl(0 {dv} {t_step} {dv} {t_step + 10p} {-dv})
VB3 b3 0 pwl(0 {dv} {t_step} {dv} {t_step + 10p} {-dv})

.csparam fm_hz={fm} dv_v={dv} t_a={t_a} t_b={t_b} n_periods={2}

.save i(vb0) i(vb1) i(vb2) i(vb3) v(g0) v(g1) v(g2) v(g3)
.tran 2p {t_stop} 0 4p uic

.control
run
echo "fm_hz $&fm_hz" > switch.plan
echo "dv_v $&dv_v" >> switch.plan
echo "window_a $&t_a" >> switch.plan
echo "window_b $&t_b" >> switch.plan
echo "periods $&n_periods" >> switch.plan
linearize i(vb0) i(vb1) i(vb2) i(vb3) v(g0) v(g1) v(g2) v(g3)
set wr_singlescale
set wr_vecnames
wrdata switch.dat i(vb0) i(vb1) i(vb2) i(vb3) v(g0) v(g1) v(g2) v(g3)
.endc
.end
