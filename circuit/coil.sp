.subckt coil a b l=1n f_q=2.4g
.param r_series={2*3.14159265*f_q*l/10}  ; Q = 10 at f_q, fixed over frequency and temperature
L1 a mid {l}
R1 mid b {r_series}
.ends coil
