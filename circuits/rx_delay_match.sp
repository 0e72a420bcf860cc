* rx_delay_match, trimmed CML delay
.subckt rx_delay_match vdd vss inp inn nbias outp outn trim=1

* bias reference, 100 uA at about 3 uA a fin
Nref1 nbias nbias nref vss nmos_lvt l=20n nfin=32
Nref2 nref nbias vss vss nmos_lvt l=20n nfin=32

* split tails, 0.8 mA a side
Ntp1 sp nbias tp vss nmos_lvt l=20n nfin=256 $ 8x the reference
Ntp2 tp nbias vss vss nmos_lvt l=20n nfin=256
Ntn1 sn nbias tn vss nmos_lvt l=20n nfin=256
Ntn2 tn nbias vss vss nmos_lvt l=20n nfin=256

* input pair
Ninp outn inp sp vss nmos_lvt l=20n nfin=192
Ninn outp inn sn vss nmos_lvt l=20n nfin=192

* degeneration for linearity over the PAM4 swing
Rs sp sn {200*rfactor}

* loads
Rlp vdd outp {250*rfactor}
Rln vdd outn {250*rfactor}

* trimmed load, about 10 ps a unit of trim
Ctp outp vss {trim*100f*cfactor}
Ctn outn vss {trim*100f*cfactor}

* wire loads
Cw_nref nref vss {0.15f*wire*cfactor}
Cw_tp tp vss {0.15f*wire*cfactor}
Cw_tn tn vss {0.15f*wire*cfactor}
Cw_sp sp vss {0.15f*wire*cfactor}
Cw_sn sn vss {0.15f*wire*cfactor}
Cw_outp outp vss {0.15f*wire*cfactor}
Cw_outn outn vss {0.15f*wire*cfactor}

.ends rx_delay_match
