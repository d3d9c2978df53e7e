v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@spiceprefix@name @pinlist ind_q10 l=@l fa=@fa fb=@fb"
template="name=L1 l=10n fa=400e6 fb=960e6 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 10 -20 0 0 0.2 0.2 {}
T {@l} 10 0 0 0 0.2 0.2 {}
