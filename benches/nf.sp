* cadmus-split nf: noise figure estimate, .noise with the switches held on scaled by the conversion loss

.include spice/cadmus_split.spice

.include benches/freqplan.inc
.param range_v={high > 0.5 ? vdd : 0}
.param p_ant=-30
.param a_ant={sqrt(8*50*1e-3*pow(10, p_ant/10))}
.param a_clk={sqrt(8*50*1e-3)}
.param t_settle=40n t_window=100n

VDD vdd 0 pwl(0 0 2n {vdd})
VEN en 0 pwl(0 0 2n {vdd})
VRANGE range 0 pwl(0 0 2n {range_v})

* whole macro, for the conversion loss
VANT ant_src 0 sin(0 {a_ant} {f0})
RANT ant_src ant 50
RTX tx 0 50
RRX rx 0 50
VCLKP clkp_src 0 sin(0 {a_clk} {fclk})
RCLKP clkp_src clkp 50
VCLKN clkn_src 0 sin(0 {-a_clk} {fclk})
RCLKN clkn_src clkn 50
xdut ant tx rx clkp clkn range en eno vdd 0 cadmus_split
CENO eno 0 50f

* RF path alone with every switch held on, for .noise
VDDN vddn 0 {vdd}
VRANGEN rangen 0 {range_v}
VANTN antn_src 0 dc 0 ac 1
RANTN antn_src antn 50
RTXN txn 0 50
RRXN rxn 0 50
xswn vddn vddn vddn vddn comn bn0 bn1 bn2 bn3 0 cs_swbank
xqn bn0 bn1 bn2 bn3 antn rangen vddn 0 cs_qnet
xdxn comn txn rxn 0 cs_diplex

.csparam f0_hz={f0} fm_hz={fm} p_ant_dbm={p_ant} t_start={t_settle} t_stop={t_settle + t_window}
.csparam f_if={f0 - fm}

.tran 25p {t_settle + t_window} 0 10p uic

.control
save v(rx)
run
linearize v(rx)
set wr_singlescale
set wr_vecnames
wrdata nf.dat v(rx)
save all
noise v(rxn) VANTN lin 1 $&f_if $&f_if
let density = onoise_spectrum
echo "f0_hz $&f0_hz" > nf.plan
echo "fm_hz $&fm_hz" >> nf.plan
echo "p_ant_dbm $&p_ant_dbm" >> nf.plan
echo "window_start $&t_start" >> nf.plan
echo "window_stop $&t_stop" >> nf.plan
echo "onoise_v_rthz $&density" >> nf.plan
echo "r_load 50" >> nf.plan
.endc
.end
