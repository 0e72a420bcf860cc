* Common-mode clock current switch
.subckt tx_cm_switch vdd vss c4p c4n nbias ownp ownn partp partn wire=1

* wire is local, so a deck can double this block's wire loads alone

* filter the bias locally
Rbias nbias bias {1k*rfactor}
Cbias bias vss {0.3p*cfactor}

* steer each leg's tail between the two pairs
* Each leg has a tail of its own, so its switch device works as a cascode on it. With one shared tail the
* two legs of a pair at held data split the current by their drain voltages, which put the clock on the data.
Nown_p ownp c4p tail_p vss nmos_lvt nfin=56 l=20n $ 0.75 mA, tail near 0.2 V at a 0.39 V pad
Npart_p partp c4n tail_p vss nmos_lvt nfin=56 l=20n
Nown_n ownn c4p tail_n vss nmos_lvt nfin=56 l=20n
Npart_n partn c4n tail_n vss nmos_lvt nfin=56 l=20n

* tails, 0.75 mA a leg
Ntail_p_a tail_p bias foot_p vss nmos_lvt nfin=67 l=20n $ 15 bias units for 0.75 mA, at the density that holds a 0.39 V pad
Ntail_p_b foot_p bias vss vss nmos_lvt nfin=67 l=20n
Ntail_n_a tail_n bias foot_n vss nmos_lvt nfin=67 l=20n
Ntail_n_b foot_n bias vss vss nmos_lvt nfin=67 l=20n

* wire load
Cw_bias bias vss {0.15f*wire*cfactor}
Cw_tail_p tail_p vss {0.15f*wire*cfactor}
Cw_tail_n tail_n vss {0.15f*wire*cfactor}
Cw_foot_p foot_p vss {0.15f*wire*cfactor}
Cw_foot_n foot_n vss {0.15f*wire*cfactor}
Cw_ownp ownp vss {0.15f*wire*cfactor}
Cw_ownn ownn vss {0.15f*wire*cfactor}
Cw_partp partp vss {0.15f*wire*cfactor}
Cw_partn partn vss {0.15f*wire*cfactor}
.ends tx_cm_switch
