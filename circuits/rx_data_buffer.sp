* rx_data_buffer, CTLE stage
.subckt rx_data_buffer vdd vss inp inn nbias outp outn

* bias reference, 100 uA at about 3 uA a fin
Nref1 nbias nbias nref vss nmos_lvt l=20n nfin=32 $ low density keeps the tails saturated near 0.13 V
Nref2 nref nbias vss vss nmos_lvt l=20n nfin=32

* split tails, 0.8 mA a side
Ntp1 sp nbias tp vss nmos_lvt l=20n nfin=256 $ 8x the reference
Ntp2 tp nbias vss vss nmos_lvt l=20n nfin=256
Ntn1 sn nbias tn vss nmos_lvt l=20n nfin=256
Ntn2 tn nbias vss vss nmos_lvt l=20n nfin=256

* input pair
Ninp outn inp sp vss nmos_lvt l=20n nfin=60 $ high current density keeps the pair saturated at 0.62 V input
Ninn outp inn sn vss nmos_lvt l=20n nfin=60

* source degeneration, zero near 1.5 GHz
Rs sp sn {450*rfactor}
Cs sp sn {240f*cfactor}

* loads
Rlp vdd outp {220*rfactor}
Rln vdd outn {220*rfactor}

* wire loads
Cw_nref nref vss {0.15f*wire*cfactor}
Cw_tp tp vss {0.15f*wire*cfactor}
Cw_tn tn vss {0.15f*wire*cfactor}
Cw_sp sp vss {0.15f*wire*cfactor}
Cw_sn sn vss {0.15f*wire*cfactor}
Cw_outp outp vss {0.15f*wire*cfactor}
Cw_outn outn vss {0.15f*wire*cfactor}

.ends rx_data_buffer
