* behavioural clock buffer
.subckt tx_clock_buffer vdd vss ck0 ck90 ck180 ck270 ck4 ck4b q0 q1 q2 q3 c4p c4n
Bq0 q0i vss V = v(vdd)*(0.5+0.5*tanh(40*(v(ck0)-0.35)))
Bq1 q1i vss V = v(vdd)*(0.5+0.5*tanh(40*(v(ck90)-0.35)))
Bq2 q2i vss V = v(vdd)*(0.5+0.5*tanh(40*(v(ck180)-0.35)))
Bq3 q3i vss V = v(vdd)*(0.5+0.5*tanh(40*(v(ck270)-0.35)))
R0 q0i q0 100
R1 q1i q1 100
R2 q2i q2 100
R3 q3i q3 100
C0 q0 vss 20f
C1 q1 vss 20f
C2 q2 vss 20f
C3 q3 vss 20f

* match the q-to-pad delay of mux and driver
Bc c4i vss V = tanh(20*(v(ck4)-v(ck4b)))
Tmatch c4i vss c4d vss Z0=1k TD=20p rel=10
Rmatch c4d vss 1k
Bp c4p vss V = v(vdd)-0.2+0.2*v(c4d)
Bn c4n vss V = v(vdd)-0.2-0.2*v(c4d)
.ends tx_clock_buffer
