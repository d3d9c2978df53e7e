* cadmus-split iip3: two ANT tones 10 MHz apart with TX at 0 dBm, lower third-order product at RX

.include spice/cadmus_split.spice

* frequency plan: the tones sit 10 and 20 MHz above f0 and reach RX at 30 and 40 MHz, so that their
* lower third-order product falls on f0 and on the 20 MHz IF. Their beat (10 MHz) and the other
* second-order products (60, 70 and 80 MHz) miss that bin, which they would not with tones at f0 and
* f0 + 10 MHz, where the beat and the product share 10 MHz. TX sits 90 MHz above f0 + fM (below it at
* the upper edge, to stay in the TX band), so that no product of TX up to third order lands on 20 MHz.
.include benches/freqplan.inc
.param spacing=10e6
.param f_low={f0 + spacing}
.param ftx={position > 0.5 ? f0 + fm - 90e6 : f0 + fm + 90e6}
.param range_v={high > 0.5 ? vdd : 0}

* -7.5 dBm available per tone, 0 dBm TX. The product bin holds -92 to -96 dBm of simulation floor at RX
* (tt, high-band centre, tones at -25 and -15 dBm, and -15 dBm without TX), and the product first stands
* 20 dB over it at -7.5 dBm. At -2.5 dBm the lower tone's CL is 0.2 dB above its value at -10 dBm.
.param p_tone=-7.5 p_tx=0
.param a_tone={sqrt(8*50*1e-3*pow(10, p_tone/10))}
.param a_tx={sqrt(8*50*1e-3*pow(10, p_tx/10))}
.param a_clk={sqrt(8*50*1e-3)}
.param t_settle=60n t_window=100n

VDD vdd 0 pwl(0 0 2n {vdd})
VEN en 0 pwl(0 0 2n {vdd})
VRANGE range 0 pwl(0 0 2n {range_v})

* two tones in series behind one 50 ohm source resistance
VLOW ant_mid 0 sin(0 {a_tone} {f_low})
VHIGH ant_src ant_mid sin(0 {a_tone} {f_low + spacing})
RANT ant_src ant 50
VTX tx_src 0 sin(0 {a_tx} {ftx})
RTX tx_src tx 50
RRX rx 0 50

VCLKP clkp_src 0 sin(0 {a_clk} {fclk})
RCLKP clkp_src clkp 50
VCLKN clkn_src 0 sin(0 {-a_clk} {fclk})
RCLKN clkn_src clkn 50

xdut ant tx rx clkp clkn range en eno vdd 0 cadmus_split
CENO eno 0 50f
.include benches/qnet_bias.ic

.csparam f0_hz={f0} tone_hz={f_low} fm_hz={fm} spacing_hz={spacing} p_tone_dbm={p_tone}
.csparam t_start={t_settle} t_stop={t_settle + t_window}

.save v(rx)
.tran 25p {t_settle + t_window} 0 10p uic

.control
run
echo "f0_hz $&f0_hz" > iip3.plan
echo "tone_hz $&tone_hz" >> iip3.plan
echo "fm_hz $&fm_hz" >> iip3.plan
echo "spacing_hz $&spacing_hz" >> iip3.plan
echo "p_tone_dbm $&p_tone_dbm" >> iip3.plan
echo "window_start $&t_start" >> iip3.plan
echo "window_stop $&t_stop" >> iip3.plan
linearize v(rx)
set wr_singlescale
set wr_vecnames
wrdata iip3.dat v(rx)
.endc
.end
