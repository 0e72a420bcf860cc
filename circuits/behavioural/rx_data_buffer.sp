* behavioural CTLE
.subckt rx_data_buffer vdd vss inp inn nbias outp outn
Rref nbias vss 4k
Ein x vss inp inn 1
R1 x y 780
C1 x y 136f
R2 y vss 1k
Eout z vss y vss 1.78
Rpole z w 100
Cpole w vss 160f
Bp outp vss V = 0.5+0.5*v(w)
Bn outn vss V = 0.5-0.5*v(w)
.ends rx_data_buffer
