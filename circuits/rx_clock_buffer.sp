* rx_clock_buffer forwarded clock
.subckt rx_clock_buffer vdd vss cm1 cm2 nbias ckp ckn

* input bias point near 0.5 V, so the first tail keeps its headroom
Rbiastop vdd vb {12k*rfactor}
Rbiasbot vb vss {30k*rfactor}
Cbias vb vss {100f*cfactor}

* ac coupling, about 0.7 ns with the 2.5 kohm termination so the start-up offset is gone within a few ns
Ccouple1 cm1 g1p {30f*cfactor}
Ccouple2 cm2 g1n {30f*cfactor}
Rbias1 g1p vb {20k*rfactor}
Rbias2 g1n vb {20k*rfactor}

* first stage, 400 uA from the rx_bias line
Ntail1 tail1 nbias vss vss nmos_lvt nfin=80 l=20n $ 5 uA a fin, the replica density
Nin1p o1n g1p tail1 vss nmos_lvt nfin=64 l=20n $ 3 uA a fin, a light load on the common-mode divider
Nin1n o1p g1n tail1 vss nmos_lvt nfin=64 l=20n
Rload1p vdd o1p {1.2k*rfactor}
Rload1n vdd o1n {1.2k*rfactor}

* interstage coupling removes the first stage's offset before it reaches the duty
Ccouple3 o1p g2p {50f*cfactor}
Ccouple4 o1n g2n {50f*cfactor}
Rbias3 g2p vb {20k*rfactor}
Rbias4 g2n vb {20k*rfactor}

* second stage
Ntail2 tail2 nbias vss vss nmos_lvt nfin=80 l=20n
Nin2p o2n g2p tail2 vss nmos_lvt nfin=120 l=20n $ 1.7 uA a fin for gain
Nin2n o2p g2n tail2 vss nmos_lvt nfin=120 l=20n
Rload2p vdd o2p {1.2k*rfactor}
Rload2n vdd o2n {1.2k*rfactor}

* third stage, 480 mV of full swing at tt
Ntail3 tail3 nbias vss vss nmos_lvt nfin=80 l=20n
Nin3p ckn o2p tail3 vss nmos_lvt nfin=120 l=20n
Nin3n ckp o2n tail3 vss nmos_lvt nfin=120 l=20n
Rload3p vdd ckp {1.2k*rfactor}
Rload3n vdd ckn {1.2k*rfactor}

* wire loads
Cw_vb vb vss {0.15f*wire*cfactor}
Cw_g1p g1p vss {0.15f*wire*cfactor}
Cw_g1n g1n vss {0.15f*wire*cfactor}
Cw_tail1 tail1 vss {0.15f*wire*cfactor}
Cw_o1p o1p vss {0.15f*wire*cfactor}
Cw_o1n o1n vss {0.15f*wire*cfactor}
Cw_g2p g2p vss {0.15f*wire*cfactor}
Cw_g2n g2n vss {0.15f*wire*cfactor}
Cw_tail2 tail2 vss {0.15f*wire*cfactor}
Cw_o2p o2p vss {0.15f*wire*cfactor}
Cw_o2n o2n vss {0.15f*wire*cfactor}
Cw_tail3 tail3 vss {0.15f*wire*cfactor}
Cw_ckp ckp vss {0.15f*wire*cfactor}
Cw_ckn ckn vss {0.15f*wire*cfactor}
.ends rx_clock_buffer
