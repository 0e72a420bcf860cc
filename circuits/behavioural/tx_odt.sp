* behavioural termination
.subckt tx_odt vdd padp padn
Rp vdd padp {50*rfactor}
Rn vdd padn {50*rfactor}
.ends tx_odt
