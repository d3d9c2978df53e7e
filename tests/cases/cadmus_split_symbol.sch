v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cadmus_split with a net of its own on every pin} -200 -200 0 0 0.3 0.3 {}
C {../../cells/cadmus_split.sym} 0 0 0 0 {name=xmacro}
N -80 -100 -140 -100 {lab=tx_in}
C {devices/ipin.sym} -140 -100 2 0 {name=p0 lab=tx_in}
N -80 -60 -140 -60 {lab=rx_if}
C {devices/opin.sym} -140 -60 2 0 {name=p1 lab=rx_if}
N -80 -20 -140 -20 {lab=clock_p}
C {devices/ipin.sym} -140 -20 2 0 {name=p2 lab=clock_p}
N -80 20 -140 20 {lab=clock_n}
C {devices/ipin.sym} -140 20 2 0 {name=p3 lab=clock_n}
N -80 60 -140 60 {lab=band}
C {devices/ipin.sym} -140 60 2 0 {name=p4 lab=band}
N -80 100 -140 100 {lab=enable}
C {devices/ipin.sym} -140 100 2 0 {name=p5 lab=enable}
N 80 -100 140 -100 {lab=antenna}
C {devices/iopin.sym} 140 -100 0 0 {name=p6 lab=antenna}
N 80 -20 140 -20 {lab=enable_out}
C {devices/opin.sym} 140 -20 0 0 {name=p7 lab=enable_out}
N 80 60 140 60 {lab=vdd_core}
C {devices/iopin.sym} 140 60 0 0 {name=p8 lab=vdd_core}
N 80 100 140 100 {lab=vss_core}
C {devices/iopin.sym} 140 100 0 0 {name=p9 lab=vss_core}
