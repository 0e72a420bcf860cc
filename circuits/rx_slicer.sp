* rx_slicer strongarm
.subckt rx_slicer vdd vss inp inn refp refn clk q qb

* clocked tail
Ntail tail clk vss vss nmos_lvt nfin=12 l=20n $ fast integration at ss, about 1.5x the input fins

* input pairs, data and reference summed in the same branches
Ndatap dp inp tail vss nmos_lvt nfin=8 l=20n $ light load on the data path
Ndatan dn inn tail vss nmos_lvt nfin=8 l=20n
Nrefn dp refn tail vss nmos_lvt nfin=8 l=20n $ matches the data pair so thresholds map 1:1
Nrefp dn refp tail vss nmos_lvt nfin=8 l=20n

* regeneration
Nlatchn xn xp dp vss nmos_lvt nfin=4 l=20n
Nlatchp xp xn dn vss nmos_lvt nfin=4 l=20n
Nloadn xn xp vdd vdd pmos_lvt nfin=4 l=20n
Nloadp xp xn vdd vdd pmos_lvt nfin=4 l=20n

* reset
Nresetxn xn clk vdd vdd pmos_lvt nfin=2 l=20n
Nresetxp xp clk vdd vdd pmos_lvt nfin=2 l=20n
Nresetdp dp clk vdd vdd pmos_lvt nfin=1 l=20n $ clears the integration nodes to cut memory
Nresetdn dn clk vdd vdd pmos_lvt nfin=1 l=20n

* buffers keep the latch nodes free of the sr latch state, which otherwise reads as several mV of hysteresis
Nbufxnp xnb xn vdd vdd pmos_lvt nfin=2 l=20n
Nbufxnn xnb xn vss vss nmos_lvt nfin=1 l=20n
Nbufxpp xpb xp vdd vdd pmos_lvt nfin=2 l=20n
Nbufxpn xpb xp vss vss nmos_lvt nfin=1 l=20n

* nor sr latch, xnb rises when the difference is positive and sets q
Nsetp1 setmid xnb vdd vdd pmos_lvt nfin=2 l=20n
Nsetp2 qb q setmid vdd pmos_lvt nfin=2 l=20n
Nsetn1 qb xnb vss vss nmos_lvt nfin=1 l=20n
Nsetn2 qb q vss vss nmos_lvt nfin=1 l=20n
Nrstp1 rstmid xpb vdd vdd pmos_lvt nfin=2 l=20n
Nrstp2 q qb rstmid vdd pmos_lvt nfin=2 l=20n
Nrstn1 q xpb vss vss nmos_lvt nfin=1 l=20n
Nrstn2 q qb vss vss nmos_lvt nfin=1 l=20n

* wire loads
Cw_tail tail vss {0.15f*wire*cfactor}
Cw_dp dp vss {0.15f*wire*cfactor}
Cw_dn dn vss {0.15f*wire*cfactor}
Cw_xn xn vss {0.15f*wire*cfactor}
Cw_xp xp vss {0.15f*wire*cfactor}
Cw_xnb xnb vss {0.15f*wire*cfactor}
Cw_xpb xpb vss {0.15f*wire*cfactor}
Cw_setmid setmid vss {0.15f*wire*cfactor}
Cw_rstmid rstmid vss {0.15f*wire*cfactor}
Cw_q q vss {0.15f*wire*cfactor}
Cw_qb qb vss {0.15f*wire*cfactor}

* start state, q low and qb high
* ngspice drops a nodeset after the first gmin step, and the lane's decks go straight to gmin stepping,
* so q and qb are also given as .ic, which a transient's operating point holds through every gmin and
* source step and releases at t = 0. Holding xn as well left the sparse solver without a pivot once six
* or more slicers were held (rx_clock_chain at ss_cold_hv), so xn is only a nodeset.
.nodeset v(xn)={vdd} v(q)=0 v(qb)={vdd}
.ic v(q)=0 v(qb)={vdd}
.ends rx_slicer
