* cadmus-split duplex: ANT to RX, TX to ANT, TX to RX and ANT to TX in one run

.include spice/cadmus_split.spice

* frequency plan
.include benches/freqplan.inc
.param offset={tx_offset}
.param ftx={f0 + fm + offset}
.param range_v={high > 0.5 ? vdd : 0}

* available powers: -30 dBm at ANT, 0 dBm at TX and at each clock pad
.param p_ant=-30 p_tx=0
.param a_ant={sqrt(8*50*1e-3*pow(10, p_ant/10))}
.param a_tx={sqrt(8*50*1e-3*pow(10, p_tx/10))}
.param a_clk={sqrt(8*50*1e-3)}
* every tone sits on the 10 MHz grid of the 100 ns window
.param t_settle=60n t_window=100n

* supply and controls, ramped from zero because every run starts from uic
VDD vdd 0 pwl(0 0 2n {vdd})
VEN en 0 pwl(0 0 2n {vdd})
VRANGE range 0 pwl(0 0 2n {range_v})

* 50 ohm ports
VANT ant_src 0 sin(0 {a_ant} {f0})
RANT ant_src ant 50
VTX tx_src 0 sin(0 {a_tx} {ftx})
RTX tx_src tx 50
RRX rx 0 50

* differential bench clock, one 50 ohm source each side
VCLKP clkp_src 0 sin(0 {a_clk} {fclk})
RCLKP clkp_src clkp 50
VCLKN clkn_src 0 sin(0 {-a_clk} {fclk})
RCLKN clkn_src clkn 50

xdut ant tx rx clkp clkn range en eno vdd 0 cadmus_split
CENO eno 0 50f
.include benches/qnet_bias.ic

* threshold references: one switch finger each at 100 nA W/L, body at VSS, source at VSS (vth)
* and at fixed levels across the channel's swing, so the on switch's threshold carries its body effect
IREF 0 vth 3.33u
XMREF vth vth 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
VREF_M600 ref_m600 0 -0.6
IREF_M600 0 vth_m600 3.33u
XMREF_M600 vth_m600 vth_m600 ref_m600 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
VREF_M300 ref_m300 0 -0.3
IREF_M300 0 vth_m300 3.33u
XMREF_M300 vth_m300 vth_m300 ref_m300 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
VREF_P300 ref_p300 0 0.3
IREF_P300 0 vth_p300 3.33u
XMREF_P300 vth_p300 vth_p300 ref_p300 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
VREF_P600 ref_p600 0 0.6
IREF_P600 0 vth_p600 3.33u
XMREF_P600 vth_p600 vth_p600 ref_p600 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
VREF_P900 ref_p900 0 0.9
IREF_P900 0 vth_p900 3.33u
XMREF_P900 vth_p900 vth_p900 ref_p900 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

.csparam f0_hz={f0} fm_hz={fm} offset_hz={offset} band_sel={high} vdd_v={vdd}
.csparam p_ant_dbm={p_ant} p_tx_dbm={p_tx} t_start={t_settle} t_stop={t_settle + t_window}

.save v(ant) v(rx) v(tx) i(vdd) v(xdut.com) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
.save v(vth_m600) v(vth_m300) v(vth) v(vth_p300) v(vth_p600) v(vth_p900)
* RF-path switch terminals and nodes, generated from the cs_qnet netlist
.include benches/qnet_probe.inc
.tran 25p {t_settle + t_window} 0 10p uic

.control
run
echo "f0_hz $&f0_hz" > duplex.plan
echo "fm_hz $&fm_hz" >> duplex.plan
echo "offset_hz $&offset_hz" >> duplex.plan
echo "band $&band_sel" >> duplex.plan
echo "vdd $&vdd_v" >> duplex.plan
echo "p_ant_dbm $&p_ant_dbm" >> duplex.plan
echo "p_tx_dbm $&p_tx_dbm" >> duplex.plan
echo "window_start $&t_start" >> duplex.plan
echo "window_stop $&t_stop" >> duplex.plan
* every saved vector, the generated probes included, so this block needs no list of its own
linearize
set wr_singlescale
set wr_vecnames
wrdata duplex.dat all
.endc
.end
