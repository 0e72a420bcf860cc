* rx_cml_to_cmos clock converter
.subckt rx_cml_to_cmos vdd vss ckp ckn ck ckb

* ac coupling into self-biased inverters, which sit at their own trip point whatever the cml common mode
Ccouplep ckp ap {30f*cfactor}
Ccouplen ckn an {30f*cfactor}
Rselfp ap b1p {40k*rfactor}
Rselfn an b1n {40k*rfactor}

* idle state: with the forwarded clock stopped, the self-biased inverters would sit at their trip
* points and leave every slicer clock at mid-rail, where the lane found no operating point at ss_cold.
* These weak pulls, about 0.3 uA through the 40 kohm self-bias, hold ck high and ckb low at idle.
* 2 and 3 Mohm failed at some corner in a bench of the converter and twelve slicers. The price is
* duty: at ss_cold ck gains 0.7 % and ckb loses 0.7 % (benches/blocks/rx_clock_chain.sp).
Ridlep ap vdd {1meg*rfactor}
Ridlen an vss {1meg*rfactor}
N1pp b1p ap vdd vdd pmos_lvt nfin=2 l=20n
N1pn b1p ap vss vss nmos_lvt nfin=2 l=20n
N1np b1n an vdd vdd pmos_lvt nfin=2 l=20n
N1nn b1n an vss vss nmos_lvt nfin=2 l=20n

* second inverters
N2pp b2p b1p vdd vdd pmos_lvt nfin=3 l=20n
N2pn b2p b1p vss vss nmos_lvt nfin=3 l=20n
N2np b2n b1n vdd vdd pmos_lvt nfin=3 l=20n
N2nn b2n b1n vss vss nmos_lvt nfin=3 l=20n

* weak cross coupling keeps the two phases complementary
Nxpp b2n b2p vdd vdd pmos_lvt nfin=1 l=20n
Nxpn b2n b2p vss vss nmos_lvt nfin=1 l=20n
Nxnp b2p b2n vdd vdd pmos_lvt nfin=1 l=20n
Nxnn b2p b2n vss vss nmos_lvt nfin=1 l=20n

* drivers for six slicer clk pins each
N3pp b3p b2p vdd vdd pmos_lvt nfin=4 l=20n
N3pn b3p b2p vss vss nmos_lvt nfin=4 l=20n
N3np b3n b2n vdd vdd pmos_lvt nfin=4 l=20n
N3nn b3n b2n vss vss nmos_lvt nfin=4 l=20n
N4pp ck b3p vdd vdd pmos_lvt nfin=12 l=20n
N4pn ck b3p vss vss nmos_lvt nfin=12 l=20n
N4np ckb b3n vdd vdd pmos_lvt nfin=12 l=20n
N4nn ckb b3n vss vss nmos_lvt nfin=12 l=20n

* delay the sampling clock toward the data eye centre
* The data path (CTLE and one delay stage) is faster than this clock path less the channel's
* even-mode lag, so the clock is slowed here and rx_delay_match trims the rest. Loads on the first
* and third inverters add delay without adding stages, whose trip-point bias hurts the operating point.
Cdelay1p b1p vss {1f*cfactor}
Cdelay1n b1n vss {1f*cfactor}
Cdelay3p b3p vss {2f*cfactor}
Cdelay3n b3n vss {2f*cfactor}

* wire loads
Cw_ap ap vss {0.15f*wire*cfactor}
Cw_an an vss {0.15f*wire*cfactor}
Cw_b1p b1p vss {0.15f*wire*cfactor}
Cw_b1n b1n vss {0.15f*wire*cfactor}
Cw_b2p b2p vss {0.15f*wire*cfactor}
Cw_b2n b2n vss {0.15f*wire*cfactor}
Cw_b3p b3p vss {0.15f*wire*cfactor}
Cw_b3n b3n vss {0.15f*wire*cfactor}
Cw_ck ck vss {0.15f*wire*cfactor}
Cw_ckb ckb vss {0.15f*wire*cfactor}
.ends rx_cml_to_cmos
