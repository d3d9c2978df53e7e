* cs_diplex testbench

.include benches/freqplan.inc
.csparam ftx = {f0 + fm}
.csparam fmod = {fm}
.csparam fant = {f0}
.csparam fimage = {2*fm - f0}
.csparam fupper = {f0 + 2*fm}

* 50 ohm ports
vcom src 0 dc 0 ac 1
rcom src com 50
rtx tx 0 50
rrx rx 0 50

* wire loads
* COM, 150 um from the switch bank to the diplexer and its first inductor
cw_com com 0 15f
* TX and RX, 250 um each to the pads
cw_tx tx 0 25f
cw_rx rx 0 25f

x1 com tx rx 0 cs_diplex

* The low-pass branch current is taken from its first inductor (L branch plus the model's shunt R),
* because ngspice gives no device currents in .ac. The high-pass branch gets the rest.
.save v(src) v(com) v(tx) v(rx) v(x1.mid) l.x1.xl2.l1#branch

.control
* Keep control variables clear of ngspice option names. A variable called rshunt sets that option
* and puts a resistor on every node.
let lowpass_shunt = @r.x1.xl2.r2[resistance]
set lowpass_shunt = "$&lowpass_shunt"
let wire_com = @cw_com[capacitance]
set wire_com = "$&wire_com"

* IF at 20 MHz
ac lin 1 20e6 20e6
let il_rx_db = -db(2*v(rx))
let rl_com_if_db = -db(2*v(com) - 1)
let icell = (v(src) - v(com))/50 - v(com)*j(2*3.141592654*frequency*$wire_com)
let ilow = l.x1.xl2.l1#branch + (v(com) - v(x1.mid))/$lowpass_shunt
let zin_hpf_if_ohm = mag(v(com)/(icell - ilow))
let gain_if = db(2*v(rx))
set gain_if = "$&gain_if"
echo "il_rx_db = $&il_rx_db"
echo "rl_com_if_db = $&rl_com_if_db"
echo "zin_hpf_if_ohm = $&zin_hpf_if_ohm"

* TX at this point
ac lin 1 $&ftx $&ftx
let il_tx_db = -db(2*v(tx))
let rl_com_tx_db = -db(2*v(com) - 1)
let ilow = l.x1.xl2.l1#branch + (v(com) - v(x1.mid))/$lowpass_shunt
let zin_lpf_tx_ohm = mag(v(com)/ilow)
echo "il_tx_db = $&il_tx_db"
echo "rl_com_tx_db = $&rl_com_tx_db"
echo "zin_lpf_tx_ohm = $&zin_lpf_tx_ohm"

* whole TX range
ac lin 113 780e6 1900e6
let il_tx_max_db = vecmax(-db(2*v(tx)))
let rl_com_tx_min_db = vecmin(-db(2*v(com) - 1))
echo "il_tx_max_db = $&il_tx_max_db"
echo "rl_com_tx_min_db = $&rl_com_tx_min_db"

* TX arm dissipation: power that enters the high-pass arm at COM over power that reaches TX
* The arm is matched to the switch network's COM level, not to 50 ohm, so its mismatch to the
* bench's source says nothing about the arm. Its dissipation does not depend on that source.
let icell = (v(src) - v(com))/50 - v(com)*j(2*3.141592654*frequency*$wire_com)
let ilow = l.x1.xl2.l1#branch + (v(com) - v(x1.mid))/$lowpass_shunt
let ihigh = icell - ilow
let p_arm = real(v(com))*real(ihigh) + imag(v(com))*imag(ihigh)
let p_tx = mag(v(tx))^2/50
let loss_tx_max_db = vecmax(10*log10(p_arm/p_tx))
echo "loss_tx_max_db = $&loss_tx_max_db"

* fM at this point
ac lin 1 $&fmod $&fmod
let rej_fm_db = $gain_if - db(2*v(rx))
echo "rej_fm_db = $&rej_fm_db"

* whole fM range
ac lin 57 380e6 940e6
let rej_fm_min_db = vecmin($gain_if - db(2*v(rx)))
echo "rej_fm_min_db = $&rej_fm_min_db"

* other products at COM
ac lin 1 $&fant $&fant
let tx_f0_db = -db(2*v(tx))
let rx_f0_db = -db(2*v(rx))
let rl_com_f0_db = -db(2*v(com) - 1)
echo "tx_f0_db = $&tx_f0_db"
echo "rx_f0_db = $&rx_f0_db"
echo "rl_com_f0_db = $&rl_com_f0_db"

ac lin 1 $&fimage $&fimage
let tx_image_db = -db(2*v(tx))
let rx_image_db = -db(2*v(rx))
let rl_com_image_db = -db(2*v(com) - 1)
echo "tx_image_db = $&tx_image_db"
echo "rx_image_db = $&rx_image_db"
echo "rl_com_image_db = $&rl_com_image_db"

ac lin 1 $&fupper $&fupper
let tx_upper_db = -db(2*v(tx))
let rx_upper_db = -db(2*v(rx))
let rl_com_upper_db = -db(2*v(com) - 1)
echo "tx_upper_db = $&tx_upper_db"
echo "rx_upper_db = $&rx_upper_db"
echo "rl_com_upper_db = $&rl_com_upper_db"
.endc

.end
