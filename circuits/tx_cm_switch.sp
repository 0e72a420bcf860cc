* Common-mode clock current switch
.subckt tx_cm_switch vdd vss c4p c4n nbias ownp ownn partp partn wire=1

* wire is local, so a deck can double this block's wire loads alone

* filter the bias locally
Rbias nbias bias {1k*rfactor}
Cbias bias vss {0.3p*cfactor}

* split pairs
* Each leg has its own device so the current divides equally between the two pads of a pair.
Nown_p ownp c4p tail vss nmos_lvt nfin=56 l=20n $ 0.75 mA, tail near 0.2 V at a 0.39 V pad
Nown_n ownn c4p tail vss nmos_lvt nfin=56 l=20n
Npart_p partp c4n tail vss nmos_lvt nfin=56 l=20n
Npart_n partn c4n tail vss nmos_lvt nfin=56 l=20n

* tail, 1.5 mA
Ntail_a tail bias foot vss nmos_lvt nfin=134 l=20n $ 30 bias units, sized up for the low tail voltage
Ntail_b foot bias vss vss nmos_lvt nfin=134 l=20n

* wire load
Cw_bias bias vss {0.15f*wire*cfactor}
Cw_tail tail vss {0.15f*wire*cfactor}
Cw_foot foot vss {0.15f*wire*cfactor}
Cw_ownp ownp vss {0.15f*wire*cfactor}
Cw_ownn ownn vss {0.15f*wire*cfactor}
Cw_partp partp vss {0.15f*wire*cfactor}
Cw_partn partn vss {0.15f*wire*cfactor}
.ends tx_cm_switch
