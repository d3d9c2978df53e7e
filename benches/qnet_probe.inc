* Written by benches/qnet_probe.py from the cs_qnet netlist (make qnet-probe); do not edit.
* Terminals of the path and band switches and every RF-path node, read by measure/duplex.py for the
* switch stress figures. The measure derives the same list from the netlist and stops on a missing
* column, so a netlist that has moved on from this file fails the duplex run.
.save v(xdut.com) v(xdut.g0) v(xdut.b0) v(xdut.g1) v(xdut.b1) v(xdut.g2) v(xdut.b2) v(xdut.g3)
+ v(xdut.b3) v(xdut.xq.x0p) v(xdut.xq.rangeb) v(xdut.xq.y0p) v(xdut.xq.x0a) v(xdut.xq.y0a)
+ v(xdut.xq.x0m) v(xdut.xq.y0m) v(xdut.xq.x0b) v(xdut.xq.y0b) v(xdut.xq.x1p) v(xdut.xq.y1p)
+ v(xdut.xq.x1s) v(xdut.xq.y1s) v(xdut.xq.x2p) v(xdut.xq.y2p) v(xdut.xq.x3p) v(xdut.xq.y3p)
+ v(xdut.xq.x3m) v(xdut.xq.y3m) v(xdut.xq.xst) v(xdut.xq.yst) v(xdut.xq.xan) v(xdut.xq.rng)
+ v(xdut.xq.yan) v(ant) v(tx) v(rx) v(xdut.xq.m0) v(xdut.xq.st) v(xdut.xq.m3)
