* rx_clock_buffer forwarded clock
.subckt rx_clock_buffer vdd vss cm1 cm2 nbias ckp ckn

* reference, 100 uA in a two-device stack
Nref1 nbias nbias refmid vss nmos_lvt nfin=8 l=20n
Nref2 refmid nbias vss vss nmos_lvt nfin=8 l=20n

* input bias point near 0.5 V, so the first tail keeps its headroom
Rbiastop vdd vb {12k*rfactor}
Rbiasbot vb vss {30k*rfactor}
Cbias vb vss {100f*cfactor}

* ac coupling, about 0.7 ns with the 2.5 kohm termination so the start-up offset is gone within a few ns
Ccouple1 cm1 g1p {30f*cfactor}
Ccouple2 cm2 g1n {30f*cfactor}
Rbias1 g1p vb {20k*rfactor}
Rbias2 g1n vb {20k*rfactor}

* first stage, 200 uA, weak inversion for gain
Ntail1a tail1 nbias tail1mid vss nmos_lvt nfin=16 l=20n
Ntail1b tail1mid nbias vss vss nmos_lvt nfin=16 l=20n
Nin1p o1n g1p tail1 vss nmos_lvt nfin=64 l=20n $ about 1.5 uA a fin
Nin1n o1p g1n tail1 vss nmos_lvt nfin=64 l=20n
Rload1p vdd o1p {2k*rfactor}
Rload1n vdd o1n {2k*rfactor}

* gain boost, a 25 uA cross-coupled pair stays clear of latching at ss_cold
Nboosta boost nbias boostmid vss nmos_lvt nfin=2 l=20n
Nboostb boostmid nbias vss vss nmos_lvt nfin=2 l=20n
Nboostp o1p o1n boost vss nmos_lvt nfin=6 l=20n
Nboostn o1n o1p boost vss nmos_lvt nfin=6 l=20n

* interstage coupling, so the first stage drop leaves the second tail its headroom at ss_cold
Ccouple3 o1p g2p {50f*cfactor}
Ccouple4 o1n g2n {50f*cfactor}
Rbias3 g2p vb {20k*rfactor}
Rbias4 g2n vb {20k*rfactor}

* second stage, 300 uA plus boost
Ntail2a tail2 nbias tail2mid vss nmos_lvt nfin=24 l=20n
Ntail2b tail2mid nbias vss vss nmos_lvt nfin=24 l=20n
Nin2p o2n g2p tail2 vss nmos_lvt nfin=48 l=20n
Nin2n o2p g2n tail2 vss nmos_lvt nfin=48 l=20n
Rload2p vdd o2p {1.2k*rfactor}
Rload2n vdd o2n {1.2k*rfactor}
Nboost2a boost2 nbias boost2mid vss nmos_lvt nfin=4 l=20n
Nboost2b boost2mid nbias vss vss nmos_lvt nfin=4 l=20n
Nboost2p o2p o2n boost2 vss nmos_lvt nfin=8 l=20n
Nboost2n o2n o2p boost2 vss nmos_lvt nfin=8 l=20n

* third stage, limits to at least 0.3 V at ss_hot, where two stages fall short
Ntail3a tail3 nbias tail3mid vss nmos_lvt nfin=24 l=20n
Ntail3b tail3mid nbias vss vss nmos_lvt nfin=24 l=20n
Nin3p ckn o2p tail3 vss nmos_lvt nfin=48 l=20n
Nin3n ckp o2n tail3 vss nmos_lvt nfin=48 l=20n
Rload3p vdd ckp {1.5k*rfactor}
Rload3n vdd ckn {1.5k*rfactor}
Nboost3a boost3 nbias boost3mid vss nmos_lvt nfin=4 l=20n
Nboost3b boost3mid nbias vss vss nmos_lvt nfin=4 l=20n
Nboost3p ckp ckn boost3 vss nmos_lvt nfin=8 l=20n
Nboost3n ckn ckp boost3 vss nmos_lvt nfin=8 l=20n

* wire loads
Cw_refmid refmid vss {0.15f*wire*cfactor}
Cw_vb vb vss {0.15f*wire*cfactor}
Cw_g1p g1p vss {0.15f*wire*cfactor}
Cw_g1n g1n vss {0.15f*wire*cfactor}
Cw_tail1 tail1 vss {0.15f*wire*cfactor}
Cw_tail1mid tail1mid vss {0.15f*wire*cfactor}
Cw_o1p o1p vss {0.15f*wire*cfactor}
Cw_o1n o1n vss {0.15f*wire*cfactor}
Cw_boost boost vss {0.15f*wire*cfactor}
Cw_boostmid boostmid vss {0.15f*wire*cfactor}
Cw_boost2 boost2 vss {0.15f*wire*cfactor}
Cw_boost2mid boost2mid vss {0.15f*wire*cfactor}
Cw_g2p g2p vss {0.15f*wire*cfactor}
Cw_g2n g2n vss {0.15f*wire*cfactor}
Cw_tail2 tail2 vss {0.15f*wire*cfactor}
Cw_tail2mid tail2mid vss {0.15f*wire*cfactor}
Cw_o2p o2p vss {0.15f*wire*cfactor}
Cw_o2n o2n vss {0.15f*wire*cfactor}
Cw_boost3 boost3 vss {0.15f*wire*cfactor}
Cw_boost3mid boost3mid vss {0.15f*wire*cfactor}
Cw_tail3 tail3 vss {0.15f*wire*cfactor}
Cw_tail3mid tail3mid vss {0.15f*wire*cfactor}
Cw_ckp ckp vss {0.15f*wire*cfactor}
Cw_ckn ckn vss {0.15f*wire*cfactor}
.ends rx_clock_buffer
