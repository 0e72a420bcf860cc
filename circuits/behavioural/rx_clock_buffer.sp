* behavioural clock buffer
.subckt rx_clock_buffer vdd vss cm1 cm2 nbias ckp ckn
Rref nbias vss 4k
Cp cm1 a 300f
Cn cm2 b 300f
Rp a mid 2k
Rn b mid 2k
Rmid mid vss 1k
Bp ckp vss V = v(vdd)-0.2+0.2*tanh(30*(v(a)-v(b)))
Bn ckn vss V = v(vdd)-0.2-0.2*tanh(30*(v(a)-v(b)))
.ends rx_clock_buffer
