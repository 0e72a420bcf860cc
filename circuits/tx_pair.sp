* transmitter pair
.subckt tx_pair vdd vss msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 q0 q1 q2 q3 nbias trim1_0 trim1_1 trim1_2 trim1_3
+ trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 trim3_5 padp padn
+ params: wire_tx=1

* mux and thermometer decode
Xmux vdd vss msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 q0 q1 q2 q3 nbias t1p t1n t2p t2n t3p t3n tx_mux4

* segmented driver
Xdriver vdd vss t1p t1n t2p t2n t3p t3n
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ nbias padp padn tx_driver wire={wire_tx}

* on-die termination
Xodt vdd padp padn tx_odt
.ends tx_pair
