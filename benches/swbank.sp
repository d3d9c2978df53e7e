* cs_swbank testbench: on-resistance of each path at the channel's 0 V DC level

* for the switch path resistance of the top cell (rw_*_ohm)
.include spice/cadmus_split.spice

VDD vdd 0 {vdd}
VCOM com 0 0
* 10 mV across each switch, one path on at a time through the gate sources
VB0 b0 0 0.01
VB1 b1 0 0.01
VB2 b2 0 0.01
VB3 b3 0 0.01
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 0

xsw g0 g1 g2 g3 sw_com sw_b0 sw_b1 sw_b2 sw_b3 0 cs_swbank
rw_com com sw_com {rw_com_ohm}
rw_b0 sw_b0 b0 {rw_b0_ohm}
rw_b1 sw_b1 b1 {rw_b1_ohm}
rw_b2 sw_b2 b2 {rw_b2_ohm}
rw_b3 sw_b3 b3 {rw_b3_ohm}
.csparam vdd_v={vdd}

.control
let ron = vector(4)
alter vg0 dc = $&vdd_v
op
let ron[0] = 0.01/(-i(vb0))
alter vg0 dc = 0
alter vg1 dc = $&vdd_v
op
let ron[1] = 0.01/(-i(vb1))
alter vg1 dc = 0
alter vg2 dc = $&vdd_v
op
let ron[2] = 0.01/(-i(vb2))
alter vg2 dc = 0
alter vg3 dc = $&vdd_v
op
let ron[3] = 0.01/(-i(vb3))
let ron_ohm = vecmax(ron)
let ron_spread_pct = 100*(vecmax(ron) - vecmin(ron))/mean(ron)
echo "ron_ohm = $&ron_ohm"
echo "ron_spread_pct = $&ron_spread_pct"
.endc
.end
