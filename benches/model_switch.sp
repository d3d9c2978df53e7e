* cadmus-split model parameters: switch conductance over the fM period, from the clock path with TX on COM

.include spice/cadmus_split.spice
.include benches/freqplan.inc

.param a_clk={sqrt(8*50*1e-3)}

* TX on COM where the duplex bench places it. COM is driven with the TX tone that the tt duplex runs
* show at COM at band centre (0.29 V low band, 0.40 V high band, within 0.01 V at every corner), and
* every switch node rides on COM, so an on switch sees its channel swing with TX and a small drop.
.param ftx={f0 + fm + tx_offset}
.param a_com={high > 0.5 ? 0.40 : 0.29}

* Two copies of the clock path run side by side, one with +dv across every switch and one with -dv.
* Their difference drops the gate-edge charge and the TX current into the junctions, which are the
* same in both. TX walks through every phase of the clock once in a cycle of f0 - fM + tx_offset, so
* the window is that cycle rounded to whole fM periods, and g is averaged over the TX phases.
.param dv=5m
.param t_settle=20n
.param t_window={floor(fm/(f_if + tx_offset) + 0.5)/fm}

VDD vdd 0 pwl(0 0 2n {vdd})
VEN en 0 pwl(0 0 2n {vdd})
VCOM com 0 sin(0 {a_com} {ftx})

.subckt model_path com en vdd dv=0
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

VB0 b0 com {dv}
VB1 b1 com {dv}
VB2 b2 com {dv}
VB3 b3 com {dv}
.ends

xplus com en vdd model_path dv={dv}
xminus com en vdd model_path dv={-dv}

.csparam fm_hz={fm} ftx_hz={ftx} com_tx_v={a_com} dv_v={dv} t_start={t_settle} t_stop={t_settle + t_window}

.save i(v.xplus.vb0) i(v.xplus.vb1) i(v.xplus.vb2) i(v.xplus.vb3)
.save i(v.xminus.vb0) i(v.xminus.vb1) i(v.xminus.vb2) i(v.xminus.vb3)
.tran 2p {t_settle + t_window + 100p} 0 4p uic

.control
run
echo "fm_hz $&fm_hz" > switch.plan
echo "ftx_hz $&ftx_hz" >> switch.plan
echo "com_tx_v $&com_tx_v" >> switch.plan
echo "dv_v $&dv_v" >> switch.plan
echo "window_start $&t_start" >> switch.plan
echo "window_stop $&t_stop" >> switch.plan
linearize
set wr_singlescale
set wr_vecnames
wrdata switch.dat all
.endc
.end
