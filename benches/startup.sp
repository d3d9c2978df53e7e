* cadmus-split startup: quadrature sequence at the switch gates after power-up and after EN

.include spice/cadmus_split.spice

.include benches/freqplan.inc
.param range_v={high > 0.5 ? vdd : 0}
.param a_clk={sqrt(8*50*1e-3)}

* power-up ramp at 0, EN low at 40 ns and high again at 50 ns
.param t_ramp=2n t_off=40n t_on=50n t_stop=80n

VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
VEN en 0 pwl(0 0 {t_ramp} {vdd} {t_off} {vdd} {t_off + 100p} 0 {t_on} 0 {t_on + 100p} {vdd})
VRANGE range 0 pwl(0 0 {t_ramp} {range_v})

* quiet RF ports
RANT ant 0 50
RTX tx 0 50
RRX rx 0 50

VCLKP clkp_src 0 sin(0 {a_clk} {fclk})
RCLKP clkp_src clkp 50
VCLKN clkn_src 0 sin(0 {-a_clk} {fclk})
RCLKN clkn_src clkn 50

xdut ant tx rx clkp clkn range en eno vdd 0 cadmus_split
CENO eno 0 50f

.csparam fm_hz={fm} fclk_hz={fclk} vdd_v={vdd} t_power={0} t_enable={t_on}

.save v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
.tran 10p {t_stop} 0 10p uic

.control
run
echo "fm_hz $&fm_hz" > startup.plan
echo "fclk_hz $&fclk_hz" >> startup.plan
echo "vdd $&vdd_v" >> startup.plan
echo "power_up_s $&t_power" >> startup.plan
echo "enable_s $&t_enable" >> startup.plan
linearize v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
.endc
.end
