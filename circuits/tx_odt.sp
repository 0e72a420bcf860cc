* TX on-die termination
.subckt tx_odt vdd padp padn
Rodt_p vdd padp {50*rfactor}
Rodt_n vdd padn {50*rfactor}
.ends tx_odt
