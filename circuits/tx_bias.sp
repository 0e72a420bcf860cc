* TX bias reference
.subckt tx_bias vdd vss iref nbias

* two bias units in parallel, 50 uA each
Nref_a_top iref iref mid_a vss nmos_lvt nfin=4 l=20n
Nref_a_bot mid_a iref vss vss nmos_lvt nfin=4 l=20n
Nref_b_top iref iref mid_b vss nmos_lvt nfin=4 l=20n
Nref_b_bot mid_b iref vss vss nmos_lvt nfin=4 l=20n

* filter towards the tails
* The tails of both pairs hang on nbias, so their drain steps kick back through Cgd. The RC keeps that off the reference.
Rfilter iref nbias {2k*rfactor}
Cfilter nbias vss {1p*cfactor}

Cw_iref iref vss {0.15f*wire*cfactor}
Cw_mid_a mid_a vss {0.15f*wire*cfactor}
Cw_mid_b mid_b vss {0.15f*wire*cfactor}
Cw_nbias nbias vss {0.15f*wire*cfactor}
.ends tx_bias
