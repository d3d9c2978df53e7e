* cadmus-split threshold of one switch finger: gate voltage at 100 nA W/L, diode-connected

IREF 0 vth 3.33u
XMREF vth vth 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

.control
op
let vth_v = v(vth)
echo "vth_v = $&vth_v"
.endc
.end
