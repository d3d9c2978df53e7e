* cadmus_split: bilateral single-sideband full-duplex antenna interface

.subckt cadmus_split ANT TX RX CLKP CLKN RANGE EN ENO VDD VSS

* clock path
xdiv CLKP CLKN EN ENO p0 p1 p2 p3 VDD VSS cs_div2
xdrv p0 p1 p2 p3 g0 g1 g2 g3 VDD VSS cs_clkdrv

* four-path switches and the quadrature network
xsw g0 g1 g2 g3 com b0 b1 b2 b3 VSS cs_swbank
xq b0 b1 b2 b3 ANT RANGE VDD VSS cs_qnet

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
