* TX clock buffer
.subckt tx_clock_buffer vdd vss ck0 ck90 ck180 ck270 ck4 ck4b q0 q1 q2 q3 c4p c4n

* quadrature clocks for both muxes
Nqin0_n qx0 ck0 vss vss nmos_lvt nfin=3 l=20n $ input stage
Nqin0_p qx0 ck0 vdd vdd pmos_lvt nfin=3 l=20n
Nqout0_n q0 qx0 vss vss nmos_lvt nfin=12 l=20n $ two muxes, about 10 fF
Nqout0_p q0 qx0 vdd vdd pmos_lvt nfin=12 l=20n
Nqin1_n qx1 ck90 vss vss nmos_lvt nfin=3 l=20n
Nqin1_p qx1 ck90 vdd vdd pmos_lvt nfin=3 l=20n
Nqout1_n q1 qx1 vss vss nmos_lvt nfin=12 l=20n
Nqout1_p q1 qx1 vdd vdd pmos_lvt nfin=12 l=20n
Nqin2_n qx2 ck180 vss vss nmos_lvt nfin=3 l=20n
Nqin2_p qx2 ck180 vdd vdd pmos_lvt nfin=3 l=20n
Nqout2_n q2 qx2 vss vss nmos_lvt nfin=12 l=20n
Nqout2_p q2 qx2 vdd vdd pmos_lvt nfin=12 l=20n
Nqin3_n qx3 ck270 vss vss nmos_lvt nfin=3 l=20n
Nqin3_p qx3 ck270 vdd vdd pmos_lvt nfin=3 l=20n
Nqout3_n q3 qx3 vss vss nmos_lvt nfin=12 l=20n
Nqout3_p q3 qx3 vdd vdd pmos_lvt nfin=12 l=20n

* delay chains for the 4 GHz clock
* The 10 inverters match the q-to-pad delay through mux and driver. Change the count
* in pairs, about 10 ps a pair at tt, to move the clock edges against the data.
Ndelayp1_n dp1 ck4 vss vss nmos_lvt nfin=1 l=20n $ unit delay
Ndelayp1_p dp1 ck4 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp2_n dp2 dp1 vss vss nmos_lvt nfin=1 l=20n
Ndelayp2_p dp2 dp1 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp3_n dp3 dp2 vss vss nmos_lvt nfin=1 l=20n
Ndelayp3_p dp3 dp2 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp4_n dp4 dp3 vss vss nmos_lvt nfin=1 l=20n
Ndelayp4_p dp4 dp3 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp5_n dp5 dp4 vss vss nmos_lvt nfin=1 l=20n
Ndelayp5_p dp5 dp4 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp6_n dp6 dp5 vss vss nmos_lvt nfin=1 l=20n
Ndelayp6_p dp6 dp5 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp7_n dp7 dp6 vss vss nmos_lvt nfin=1 l=20n
Ndelayp7_p dp7 dp6 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp8_n dp8 dp7 vss vss nmos_lvt nfin=1 l=20n
Ndelayp8_p dp8 dp7 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp9_n dp9 dp8 vss vss nmos_lvt nfin=1 l=20n
Ndelayp9_p dp9 dp8 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayp10_n dp10 dp9 vss vss nmos_lvt nfin=1 l=20n
Ndelayp10_p dp10 dp9 vdd vdd pmos_lvt nfin=1 l=20n
Nprepa_n ep dp10 vss vss nmos_lvt nfin=2 l=20n
Nprepa_p ep dp10 vdd vdd pmos_lvt nfin=2 l=20n
Nprepb_n gp ep vss vss nmos_lvt nfin=6 l=20n $ drives the CML switch
Nprepb_p gp ep vdd vdd pmos_lvt nfin=6 l=20n
Ndelayn1_n dn1 ck4b vss vss nmos_lvt nfin=1 l=20n
Ndelayn1_p dn1 ck4b vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn2_n dn2 dn1 vss vss nmos_lvt nfin=1 l=20n
Ndelayn2_p dn2 dn1 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn3_n dn3 dn2 vss vss nmos_lvt nfin=1 l=20n
Ndelayn3_p dn3 dn2 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn4_n dn4 dn3 vss vss nmos_lvt nfin=1 l=20n
Ndelayn4_p dn4 dn3 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn5_n dn5 dn4 vss vss nmos_lvt nfin=1 l=20n
Ndelayn5_p dn5 dn4 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn6_n dn6 dn5 vss vss nmos_lvt nfin=1 l=20n
Ndelayn6_p dn6 dn5 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn7_n dn7 dn6 vss vss nmos_lvt nfin=1 l=20n
Ndelayn7_p dn7 dn6 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn8_n dn8 dn7 vss vss nmos_lvt nfin=1 l=20n
Ndelayn8_p dn8 dn7 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn9_n dn9 dn8 vss vss nmos_lvt nfin=1 l=20n
Ndelayn9_p dn9 dn8 vdd vdd pmos_lvt nfin=1 l=20n
Ndelayn10_n dn10 dn9 vss vss nmos_lvt nfin=1 l=20n
Ndelayn10_p dn10 dn9 vdd vdd pmos_lvt nfin=1 l=20n
Nprena_n en dn10 vss vss nmos_lvt nfin=2 l=20n
Nprena_p en dn10 vdd vdd pmos_lvt nfin=2 l=20n
Nprenb_n gn en vss vss nmos_lvt nfin=6 l=20n $ drives the CML switch
Nprenb_p gn en vdd vdd pmos_lvt nfin=6 l=20n

* CML output with resistive tail
* No bias line reaches this block, so the swing is set by resistor ratio: vdd*rload/(rload+rtail+ron),
* which tracks rfactor and leaves 0.4 V or more at every corner.
Rloadp vdd c4p {400*rfactor}
Rloadn vdd c4n {400*rfactor}
Nswitchn c4n gp tail vss nmos_lvt nfin=64 l=20n $ about 100 ohm on
Nswitchp c4p gn tail vss nmos_lvt nfin=64 l=20n
Rtail tail vss {100*rfactor}

* wire loads
Cw_qx0 qx0 vss {0.15f*wire*cfactor}
Cw_q0 q0 vss {0.15f*wire*cfactor}
Cw_qx1 qx1 vss {0.15f*wire*cfactor}
Cw_q1 q1 vss {0.15f*wire*cfactor}
Cw_qx2 qx2 vss {0.15f*wire*cfactor}
Cw_q2 q2 vss {0.15f*wire*cfactor}
Cw_qx3 qx3 vss {0.15f*wire*cfactor}
Cw_q3 q3 vss {0.15f*wire*cfactor}
Cw_dp1 dp1 vss {0.15f*wire*cfactor}
Cw_dp2 dp2 vss {0.15f*wire*cfactor}
Cw_dp3 dp3 vss {0.15f*wire*cfactor}
Cw_dp4 dp4 vss {0.15f*wire*cfactor}
Cw_dp5 dp5 vss {0.15f*wire*cfactor}
Cw_dp6 dp6 vss {0.15f*wire*cfactor}
Cw_dp7 dp7 vss {0.15f*wire*cfactor}
Cw_dp8 dp8 vss {0.15f*wire*cfactor}
Cw_dp9 dp9 vss {0.15f*wire*cfactor}
Cw_dp10 dp10 vss {0.15f*wire*cfactor}
Cw_ep ep vss {0.15f*wire*cfactor}
Cw_gp gp vss {0.15f*wire*cfactor}
Cw_dn1 dn1 vss {0.15f*wire*cfactor}
Cw_dn2 dn2 vss {0.15f*wire*cfactor}
Cw_dn3 dn3 vss {0.15f*wire*cfactor}
Cw_dn4 dn4 vss {0.15f*wire*cfactor}
Cw_dn5 dn5 vss {0.15f*wire*cfactor}
Cw_dn6 dn6 vss {0.15f*wire*cfactor}
Cw_dn7 dn7 vss {0.15f*wire*cfactor}
Cw_dn8 dn8 vss {0.15f*wire*cfactor}
Cw_dn9 dn9 vss {0.15f*wire*cfactor}
Cw_dn10 dn10 vss {0.15f*wire*cfactor}
Cw_en en vss {0.15f*wire*cfactor}
Cw_gn gn vss {0.15f*wire*cfactor}
Cw_c4p c4p vss {0.15f*wire*cfactor}
Cw_c4n c4n vss {0.15f*wire*cfactor}
Cw_tail tail vss {0.15f*wire*cfactor}
.ends tx_clock_buffer
