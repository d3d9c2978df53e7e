* cadmus-split model parameters: admittances of cs_qnet, cs_diplex and the off switch bank

.include spice/cadmus_split.spice

.include benches/freqplan.inc
.param range_v={high > 0.5 ? vdd : 0}

VDD vdd 0 {vdd}
VRANGE range 0 {range_v}

* Each block on its own. Every port is a voltage source at 0 V DC, and each port is driven alone
* with the rest shorted. ANT, TX and RX get no termination here, the model adds its 50 ohm.
Vqnet_b0 qb0 0 dc 0 ac 0
Vqnet_b1 qb1 0 dc 0 ac 0
Vqnet_b2 qb2 0 dc 0 ac 0
Vqnet_b3 qb3 0 dc 0 ac 0
Vqnet_ant qant 0 dc 0 ac 0
xq qb0 qb1 qb2 qb3 qant range vdd 0 cs_qnet

Vdiplex_com dcom 0 dc 0 ac 0
Vdiplex_tx dtx 0 dc 0 ac 0
Vdiplex_rx drx 0 dc 0 ac 0
xdx dcom dtx drx 0 cs_diplex

* off switches, gates held at VSS by the drivers' last stage, with the top cell's wire loads
Vbank_com scom 0 dc 0 ac 0
Vbank_b0 sb0 0 dc 0 ac 0
Vbank_b1 sb1 0 dc 0 ac 0
Vbank_b2 sb2 0 dc 0 ac 0
Vbank_b3 sb3 0 dc 0 ac 0
xsw 0 0 0 0 scom sb0 sb1 sb2 sb3 0 cs_swbank
cw_b0 sb0 0 16f
cw_b1 sb1 0 16f
cw_b2 sb2 0 16f
cw_b3 sb3 0 16f
cw_com scom 0 30f

.control
set wr_singlescale
set wr_vecnames

* 5 MHz steps through the third harmonic of the top band, 50 MHz steps beyond
foreach port b0 b1 b2 b3 ant
  alter vqnet_$port acmag = 1
  ac lin 800 5e6 4e9
  wrdata qnet_$port i(vqnet_b0) i(vqnet_b1) i(vqnet_b2) i(vqnet_b3) i(vqnet_ant)
  ac lin 720 4.05e9 40e9
  wrdata qnet_coarse_$port i(vqnet_b0) i(vqnet_b1) i(vqnet_b2) i(vqnet_b3) i(vqnet_ant)
  alter vqnet_$port acmag = 0
end
foreach port com tx rx
  alter vdiplex_$port acmag = 1
  ac lin 800 5e6 4e9
  wrdata diplex_$port i(vdiplex_com) i(vdiplex_tx) i(vdiplex_rx)
  ac lin 720 4.05e9 40e9
  wrdata diplex_coarse_$port i(vdiplex_com) i(vdiplex_tx) i(vdiplex_rx)
  alter vdiplex_$port acmag = 0
end
foreach port com b0 b1 b2 b3
  alter vbank_$port acmag = 1
  ac lin 1 100e6 100e6
  wrdata bank_$port i(vbank_com) i(vbank_b0) i(vbank_b1) i(vbank_b2) i(vbank_b3)
  alter vbank_$port acmag = 0
end
.endc
.end
