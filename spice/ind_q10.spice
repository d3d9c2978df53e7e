* ind_q10: lumped inductor, Q = 10 at fa and fb and higher between them
.subckt ind_q10 a b l=10n fa=400e6 fb=960e6
L1 a m {l}
R1 m b {0.1*l*6.283185307*fa*fb/(fa+fb)}
R2 a b {10*l*6.283185307*(fa+fb)}
.ends ind_q10
