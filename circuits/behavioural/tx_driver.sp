* behavioural PAM4 driver
.subckt tx_driver vdd vss t1p t1n t2p t2n t3p t3n
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 nbias padp padn
.param unit=2.3m
Bi1 i1 vss V = unit*(0.84+0.005*((v(trim1_0)>0.35)+2*(v(trim1_1)>0.35)+4*(v(trim1_2)>0.35)+8*(v(trim1_3)>0.35)+16*(v(trim1_4)>0.35)+32*(v(trim1_5)>0.35)))
Bi2 i2 vss V = unit*(0.84+0.005*((v(trim2_0)>0.35)+2*(v(trim2_1)>0.35)+4*(v(trim2_2)>0.35)+8*(v(trim2_3)>0.35)+16*(v(trim2_4)>0.35)+32*(v(trim2_5)>0.35)))
Bi3 i3 vss V = unit*(0.84+0.005*((v(trim3_0)>0.35)+2*(v(trim3_1)>0.35)+4*(v(trim3_2)>0.35)+8*(v(trim3_3)>0.35)+16*(v(trim3_4)>0.35)+32*(v(trim3_5)>0.35)))

* segment K pulls padn while tK is high
Bn padn vss I = v(i1)*(0.5+0.5*tanh(15*(v(t1p)-v(t1n)))) + v(i2)*(0.5+0.5*tanh(15*(v(t2p)-v(t2n)))) + v(i3)*(0.5+0.5*tanh(15*(v(t3p)-v(t3n))))
Bp padp vss I = v(i1)*(0.5-0.5*tanh(15*(v(t1p)-v(t1n)))) + v(i2)*(0.5-0.5*tanh(15*(v(t2p)-v(t2n)))) + v(i3)*(0.5-0.5*tanh(15*(v(t3p)-v(t3n))))
Cp padp vss 100f
Cn padn vss 100f
.ends tx_driver
