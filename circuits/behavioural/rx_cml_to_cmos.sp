* behavioural CML to CMOS
.subckt rx_cml_to_cmos vdd vss ckp ckn ck ckb
B1 x vss V = v(vdd)*(0.5+0.5*tanh(40*(v(ckp)-v(ckn))))
B2 y vss V = v(vdd)*(0.5-0.5*tanh(40*(v(ckp)-v(ckn))))
R1 x ck 100
R2 y ckb 100
C1 ck vss 20f
C2 ckb vss 20f
.ends rx_cml_to_cmos
