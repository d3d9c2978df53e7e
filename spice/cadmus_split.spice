* cadmus_split: bilateral single-sideband full-duplex antenna interface

* Switch path resistance that the capacitance-only extraction of cs_swbank leaves out (diffusion
* and contacts beyond the model's default nrd and nrs, vias, strips, buses and straps), as
* layout/cs_swbank_rw.py prints it. The estimate assumes the extracted bank. A run on the schematic,
* whose devices carry the symbol's larger nrd and nrs, counts part of the diffusion term twice.
* The bank's own benches include this file for the same values.
.param rw_com_ohm=0.624
.param rw_b0_ohm=1.514
.param rw_b1_ohm=1.585
.param rw_b2_ohm=1.655
.param rw_b3_ohm=1.719

.subckt cadmus_split ANT TX RX CLKP CLKN RANGE EN ENO VDD VSS

* clock path
xdiv CLKP CLKN EN ENO p0 p1 p2 p3 VDD VSS cs_div2
xdrv p0 p1 p2 p3 g0 g1 g2 g3 VDD VSS cs_clkdrv

* four-path switches and the quadrature network
xsw g0 g1 g2 g3 sw_com sw_b0 sw_b1 sw_b2 sw_b3 VSS cs_swbank
xq b0 b1 b2 b3 ANT RANGE VDD VSS cs_qnet

* switch path resistance, one COM share for the whole bank since one switch conducts at a time
rw_com com sw_com {rw_com_ohm}
rw_b0 sw_b0 b0 {rw_b0_ohm}
rw_b1 sw_b1 b1 {rw_b1_ohm}
rw_b2 sw_b2 b2 {rw_b2_ohm}
rw_b3 sw_b3 b3 {rw_b3_ohm}

* TX high-pass and RX low-pass at the common node
xdx com TX RX VSS cs_diplex

* estimated wire loads
* divider to drivers, 30 um each
cw_p0 p0 VSS 6f
cw_p1 p1 VSS 6f
cw_p2 p2 VSS 6f
cw_p3 p3 VSS 6f
* drivers to switch gates, 100 um each, routed to equal length
cw_g0 g0 VSS 20f
cw_g1 g1 VSS 20f
cw_g2 g2 VSS 20f
cw_g3 g3 VSS 20f
* switch nodes to the network, 80 um of wide metal each
cw_b0 b0 VSS 16f
cw_b1 b1 VSS 16f
cw_b2 b2 VSS 16f
cw_b3 b3 VSS 16f
* common node, 150 um of wide metal to the diplexer
cw_com com VSS 30f

.ends cadmus_split
