* rx_data_buffer, CTLE stage
.subckt rx_data_buffer vdd vss inp inn nbias outp outn

* split tails, 0.6 mA a side from the rx_bias line
Ntp sp nbias vss vss nmos_lvt l=20n nfin=120 $ 12x the replica tail
Ntn sn nbias vss vss nmos_lvt l=20n nfin=120

* input pair
Ninp outn inp sp vss nmos_lvt l=20n nfin=240 $ 2.5 uA a fin for gm/Id near 19, so gm*Rs/2 is above 3
Ninn outp inn sn vss nmos_lvt l=20n nfin=240

* source degeneration sets the low-frequency gain, zero near 2.3 GHz
Rs sp sn {620*rfactor}
Cs sp sn {110f*cfactor}

* loads, about 200 mV of drop at tt
Rlp vdd outp {330*rfactor}
Rln vdd outn {330*rfactor}

* wire loads
Cw_sp sp vss {0.15f*wire*cfactor}
Cw_sn sn vss {0.15f*wire*cfactor}
Cw_outp outp vss {0.15f*wire*cfactor}
Cw_outn outn vss {0.15f*wire*cfactor}

.ends rx_data_buffer
