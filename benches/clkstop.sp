* cadmus-split clkstop: the whole macro with the bench clock stopped under TX at 0 dBm

.include spice/cadmus_split.spice
.include benches/freqplan.inc

* TX where the duplex bench puts it
.param ftx={f0 + fm + tx_offset}
.param range_v={high > 0.5 ? vdd : 0}

* available powers: 0 dBm at TX and at each clock pad
.param p_tx=0
.param a_tx={sqrt(8*50*1e-3*pow(10, p_tx/10))}
.param a_clk={sqrt(8*50*1e-3)}

* EN low with the clock running, EN high, then the clock stopped on a whole clock period, which is
* a zero crossing of both clock sources. The levels and the supply are read from 100 ns after the
* stop to the end. The TX tone needs 100 ns on its 10 MHz grid, so its window starts 50 ns after the
* stop, once the hold has finished, which keeps the run short.
.param t_enable=12n t_run=20n t_settle=100n t_window=50n t_tone=100n
.param t_stop={floor((t_enable + t_run)*fclk + 0.5)/fclk}

* supply and controls, ramped from zero because every run starts from uic
VDD vdd 0 pwl(0 0 2n {vdd})
VEN en 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
VRANGE range 0 pwl(0 0 2n {range_v})

* 50 ohm ports
RANT ant 0 50
VTX tx_src 0 sin(0 {a_tx} {ftx})
RTX tx_src tx 50
RRX rx 0 50

* Differential bench clock, one 50 ohm source each side. A second source in series with the opposite
* sign starts at t_stop and cancels the first exactly, so the pads fall to 0 V from a zero crossing.
VCLKP clkp_run 0 sin(0 {a_clk} {fclk})
VCLKPX clkp_src clkp_run sin(0 {-a_clk} {fclk} {t_stop})
RCLKP clkp_src clkp 50
VCLKN clkn_run 0 sin(0 {-a_clk} {fclk})
VCLKNX clkn_src clkn_run sin(0 {a_clk} {fclk} {t_stop})
RCLKN clkn_src clkn 50

xdut ant tx rx clkp clkn range en eno vdd 0 cadmus_split
CENO eno 0 50f
.include benches/qnet_bias.ic

.csparam f0_hz={f0} fm_hz={fm} fclk_hz={fclk} ftx_hz={ftx} band_sel={high} vdd_v={vdd} p_tx_dbm={p_tx}
.csparam t_en={t_enable} t_off={t_stop} t_start={t_stop + t_settle} t_end={t_stop + t_settle + t_window}
.csparam t_tone_start={t_stop + t_settle + t_window - t_tone}

.save v(ant) v(tx) i(vdd) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3)
.save v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
* RF-path switch terminals and nodes, generated from the cs_qnet netlist
.include benches/qnet_probe.inc
.tran 25p {t_stop + t_settle + t_window} 0 20p uic

.control
run
echo "f0_hz $&f0_hz" > clkstop.plan
echo "fm_hz $&fm_hz" >> clkstop.plan
echo "fclk_hz $&fclk_hz" >> clkstop.plan
echo "ftx_hz $&ftx_hz" >> clkstop.plan
echo "band $&band_sel" >> clkstop.plan
echo "vdd $&vdd_v" >> clkstop.plan
echo "p_tx_dbm $&p_tx_dbm" >> clkstop.plan
echo "enable_s $&t_en" >> clkstop.plan
echo "stop_s $&t_off" >> clkstop.plan
echo "window_start $&t_start" >> clkstop.plan
echo "window_stop $&t_end" >> clkstop.plan
echo "tone_start $&t_tone_start" >> clkstop.plan
linearize
set wr_singlescale
set wr_vecnames
wrdata clkstop.dat all
.endc
.end
