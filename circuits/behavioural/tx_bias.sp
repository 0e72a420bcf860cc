* behavioural bias
.subckt tx_bias vdd vss iref nbias
Rref iref vss 4k
Rbias iref nbias 1
.ends tx_bias
