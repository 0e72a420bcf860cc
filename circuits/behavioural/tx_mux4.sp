* behavioural 4:1 mux
.subckt tx_mux4 vdd vss msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 q0 q1 q2 q3 nbias t1p t1n t2p t2n t3p t3n

* retime by ideal delays so each slot sees a settled word
Tm0 msb0 vss m0 vss Z0=1k TD=262.5p rel=10
Tm1 msb1 vss m1 vss Z0=1k TD=387.5p rel=10
Tm2 msb2 vss m2 vss Z0=1k TD=512.5p rel=10
Tm3 msb3 vss m3 vss Z0=1k TD=637.5p rel=10
Tl0 lsb0 vss l0 vss Z0=1k TD=262.5p rel=10
Tl1 lsb1 vss l1 vss Z0=1k TD=387.5p rel=10
Tl2 lsb2 vss l2 vss Z0=1k TD=512.5p rel=10
Tl3 lsb3 vss l3 vss Z0=1k TD=637.5p rel=10
Rm0 m0 vss 1k
Rm1 m1 vss 1k
Rm2 m2 vss 1k
Rm3 m3 vss 1k
Rl0 l0 vss 1k
Rl1 l1 vss 1k
Rl2 l2 vss 1k
Rl3 l3 vss 1k

* slot pulses
.func on(x) {0.5+0.5*tanh(30*(x-0.35))}
Bp0 p0 vss V = on(v(q0))*(1-on(v(q1)))
Bp1 p1 vss V = on(v(q1))*(1-on(v(q2)))
Bp2 p2 vss V = on(v(q2))*(1-on(v(q3)))
Bp3 p3 vss V = on(v(q3))*(1-on(v(q0)))

* thermometer of the selected slot
Bt1 s1 vss V = v(p0)*(1-(1-on(v(m0)))*(1-on(v(l0)))) + v(p1)*(1-(1-on(v(m1)))*(1-on(v(l1)))) + v(p2)*(1-(1-on(v(m2)))*(1-on(v(l2)))) + v(p3)*(1-(1-on(v(m3)))*(1-on(v(l3))))
Bt2 s2 vss V = v(p0)*on(v(m0)) + v(p1)*on(v(m1)) + v(p2)*on(v(m2)) + v(p3)*on(v(m3))
Bt3 s3 vss V = v(p0)*on(v(m0))*(1-on(v(l0))) + v(p1)*on(v(m1))*(1-on(v(l1))) + v(p2)*on(v(m2))*(1-on(v(l2))) + v(p3)*on(v(m3))*(1-on(v(l3)))
Rs1 s1 f1 1k
Rs2 s2 f2 1k
Rs3 s3 f3 1k
Cs1 f1 vss 15f
Cs2 f2 vss 15f
Cs3 f3 vss 15f

* CML levels
B1p t1p vss V = v(vdd)-0.4+0.4*v(f1)
B1n t1n vss V = v(vdd)-0.4*v(f1)
B2p t2p vss V = v(vdd)-0.4+0.4*v(f2)
B2n t2n vss V = v(vdd)-0.4*v(f2)
B3p t3p vss V = v(vdd)-0.4+0.4*v(f3)
B3n t3n vss V = v(vdd)-0.4*v(f3)
.ends tx_mux4
