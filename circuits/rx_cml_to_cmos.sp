* rx_cml_to_cmos clock converter
.subckt rx_cml_to_cmos vdd vss ckp ckn ck ckb

* ac coupling into self-biased inverters, which sit at their own trip point whatever the cml common mode
* The 0.6 ns coupling time lets the inputs settle well inside the duty loop's 3 ns.
Ccouplep ckp ap {15f*cfactor}
Ccouplen ckn an {15f*cfactor}
Rselfp ap b1p {40k*rfactor}
Rselfn an b1n {40k*rfactor}

* idle state
* With the forwarded clock stopped, the self-biased inverters sit at their trip points, and the weak
* cross coupling alone would leave both phases at mid-rail, where the lane found no operating point
* at ss_cold. These pulls tip the second stage so that ck is held high and ckb low. On the second
* stage, which drives them easily, they cost less duty than on the first stage's inputs. At ss_cold
* the converter with lumped loads still held its rails with 450 kohm pulls and fell to mid-rail with
* 500 kohm. At 0.735 V with fast or slow cold devices and R + 15 % (crossed corners ss_cold_hv and
* ff_cold_rc), 300 kohm no longer tipped it, so the pulls are 150 kohm. The duty loop cannot hold the idle
* state, because its integrators run to their ends.
Ridlep b2p vdd {150k*rfactor}
Ridlen b2n vss {150k*rfactor}

* first inverters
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
* The nodeset states the latch that the idle pulls give. ngspice keeps a nodeset only through the first
* gmin step, so the idle pulls, not the nodeset, hold that state in the group's decks.
.nodeset v(b2p)=0.7 v(b2n)=0
Nxpp b2n b2p vdd vdd pmos_lvt nfin=1 l=20n
Nxpn b2n b2p vss vss nmos_lvt nfin=1 l=20n
Nxnp b2p b2n vdd vdd pmos_lvt nfin=1 l=20n
Nxnn b2p b2n vss vss nmos_lvt nfin=1 l=20n

* third inverters with a controlled pull-up and pull-down
* A rising vcp strengthens the pull-down and weakens the pull-up of b3p, which moves ck's rising
* edge earlier and its falling edge later. The controlled branches carry almost all of the drive, so
* the control moves the duty about twice as far per volt as with 8-fin branches beside a 2-fin pair,
* which is what lets the loop follow the clock buffer's start-up tail within 3 ns.
N3pp b3p b2p vdd vdd pmos_lvt nfin=1 l=20n $ smallest fixed pair, so the trim branches dominate
N3pn b3p b2p vss vss nmos_lvt nfin=1 l=20n
N3pua b3p b2p u3p vdd pmos_lvt nfin=16 l=20n $ sixteen times the fixed pair, for the loop gain
N3puc u3p vcp vdd vdd pmos_lvt nfin=16 l=20n
N3pda b3p b2p d3p vss nmos_lvt nfin=16 l=20n
N3pdc d3p vcp vss vss nmos_lvt nfin=16 l=20n
N3np b3n b2n vdd vdd pmos_lvt nfin=1 l=20n
N3nn b3n b2n vss vss nmos_lvt nfin=1 l=20n
N3nua b3n b2n u3n vdd pmos_lvt nfin=16 l=20n
N3nuc u3n vcn vdd vdd pmos_lvt nfin=16 l=20n
N3nda b3n b2n d3n vss nmos_lvt nfin=16 l=20n
N3ndc d3n vcn vss vss nmos_lvt nfin=16 l=20n

* output drivers for six slicer clk pins each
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

* duty detectors and integrators, one differential charge pump for each clock
* Each clock and its own complement steer a tail current between two loaded sides, so the side that
* ck pulls down (vcp) falls while ck's duty is above 50 % and rises while it is below. The loads'
* output resistance makes the integrator lossy, so the loop leaves a residue of the duty error at its
* input. The skew of the complement inverter enters the duty directly. Its ratio and the wider
* ck-side switch centre that residue over the corners.
* A current mismatch between a pump's two loads also enters the duty directly, and with three-high
* stacks of 11 fins it set most of the clock bench's worst duty (53.37 % at tt, seed 7, schematic).
* Stacks twice as high and twice as wide keep the sides' voltage, halve that mismatch and double the
* output resistance, which raises the loop gain.
* The integrating capacitors go from each side to the common-mode sense node, not to vss. The load
* gates then follow the sides' common mode at once, and the common-mode loop no longer lags the
* 264 fins of gate on cmp by several ns, which made the duty ring by about 1 % after the start.
Ncompp_p ckc ck vdd vdd pmos_lvt nfin=1 l=20n $ light load on ck
Ncompp_n ckc ck vss vss nmos_lvt nfin=2 l=20n
Ncompn_p ckbc ckb vdd vdd pmos_lvt nfin=1 l=20n
Ncompn_n ckbc ckb vss vss nmos_lvt nfin=2 l=20n

* pump bias, about 50 uA a tail at tt
Rpumpbias vdd pumpbias {15k*rfactor}
Npumpbias_a pumpbias pumpbias pumpbiasmid vss nmos_lvt nfin=2 l=20n
Npumpbias_b pumpbiasmid pumpbias vss vss nmos_lvt nfin=2 l=20n

* pump for ck
Nsteerp vcp ck pumpp vss nmos_lvt nfin=6 l=20n $ wider than the complement side, see above
Nsteerpc vcpc ckc pumpp vss nmos_lvt nfin=4 l=20n
Ntailp_a pumpp pumpbias tailpmid vss nmos_lvt nfin=4 l=20n $ twice the bias stack
Ntailp_b tailpmid pumpbias vss vss nmos_lvt nfin=4 l=20n
Nloadp_a loadpa cmp vdd vdd pmos_lvt nfin=22 l=20n $ W/L of the former three-high 11-fin stacks, so the sides stay near 0.34 V, at four times the area
Nloadp_b loadpb cmp loadpa vdd pmos_lvt nfin=22 l=20n
Nloadp_c loadpc cmp loadpb vdd pmos_lvt nfin=22 l=20n
Nloadp_d loadpd cmp loadpc vdd pmos_lvt nfin=22 l=20n
Nloadp_e loadpe cmp loadpd vdd pmos_lvt nfin=22 l=20n
Nloadp_f vcp cmp loadpe vdd pmos_lvt nfin=22 l=20n
Nloadpc_a loadpca cmp vdd vdd pmos_lvt nfin=22 l=20n
Nloadpc_b loadpcb cmp loadpca vdd pmos_lvt nfin=22 l=20n
Nloadpc_c loadpcc cmp loadpcb vdd pmos_lvt nfin=22 l=20n
Nloadpc_d loadpcd cmp loadpcc vdd pmos_lvt nfin=22 l=20n
Nloadpc_e loadpce cmp loadpcd vdd pmos_lvt nfin=22 l=20n
Nloadpc_f vcpc cmp loadpce vdd pmos_lvt nfin=22 l=20n
Rcmp vcp cmp {5meg*rfactor} $ common-mode sense at DC only, so it hardly loads the integrator
Rcmpc vcpc cmp {5meg*rfactor}
Cpumpp vcp cmp {10f*cfactor} $ ripple against settling time
Cpumppc vcpc cmp {10f*cfactor}

* pump for ckb
Nsteern vcn ckb pumpn vss nmos_lvt nfin=6 l=20n
Nsteernc vcnc ckbc pumpn vss nmos_lvt nfin=4 l=20n
Ntailn_a pumpn pumpbias tailnmid vss nmos_lvt nfin=4 l=20n
Ntailn_b tailnmid pumpbias vss vss nmos_lvt nfin=4 l=20n
Nloadn_a loadna cmn vdd vdd pmos_lvt nfin=22 l=20n
Nloadn_b loadnb cmn loadna vdd pmos_lvt nfin=22 l=20n
Nloadn_c loadnc cmn loadnb vdd pmos_lvt nfin=22 l=20n
Nloadn_d loadnd cmn loadnc vdd pmos_lvt nfin=22 l=20n
Nloadn_e loadne cmn loadnd vdd pmos_lvt nfin=22 l=20n
Nloadn_f vcn cmn loadne vdd pmos_lvt nfin=22 l=20n
Nloadnc_a loadnca cmn vdd vdd pmos_lvt nfin=22 l=20n
Nloadnc_b loadncb cmn loadnca vdd pmos_lvt nfin=22 l=20n
Nloadnc_c loadncc cmn loadncb vdd pmos_lvt nfin=22 l=20n
Nloadnc_d loadncd cmn loadncc vdd pmos_lvt nfin=22 l=20n
Nloadnc_e loadnce cmn loadncd vdd pmos_lvt nfin=22 l=20n
Nloadnc_f vcnc cmn loadnce vdd pmos_lvt nfin=22 l=20n
Rcmn vcn cmn {5meg*rfactor}
Rcmnc vcnc cmn {5meg*rfactor}
Cpumpn vcn cmn {10f*cfactor}
Cpumpnc vcnc cmn {10f*cfactor}

* wire loads
Cw_ap ap vss {0.15f*wire*cfactor}
Cw_an an vss {0.15f*wire*cfactor}
Cw_b1p b1p vss {0.15f*wire*cfactor}
Cw_b1n b1n vss {0.15f*wire*cfactor}
Cw_b2p b2p vss {0.15f*wire*cfactor}
Cw_b2n b2n vss {0.15f*wire*cfactor}
Cw_u3p u3p vss {0.15f*wire*cfactor}
Cw_d3p d3p vss {0.15f*wire*cfactor}
Cw_u3n u3n vss {0.15f*wire*cfactor}
Cw_d3n d3n vss {0.15f*wire*cfactor}
Cw_b3p b3p vss {0.15f*wire*cfactor}
Cw_b3n b3n vss {0.15f*wire*cfactor}
Cw_ck ck vss {0.15f*wire*cfactor}
Cw_ckb ckb vss {0.15f*wire*cfactor}
Cw_ckc ckc vss {0.15f*wire*cfactor}
Cw_ckbc ckbc vss {0.15f*wire*cfactor}
Cw_pumpbias pumpbias vss {0.15f*wire*cfactor}
Cw_pumpbiasmid pumpbiasmid vss {0.15f*wire*cfactor}
Cw_pumpp pumpp vss {0.15f*wire*cfactor}
Cw_tailpmid tailpmid vss {0.15f*wire*cfactor}
Cw_loadpa loadpa vss {0.15f*wire*cfactor}
Cw_loadpb loadpb vss {0.15f*wire*cfactor}
Cw_loadpc loadpc vss {0.15f*wire*cfactor}
Cw_loadpd loadpd vss {0.15f*wire*cfactor}
Cw_loadpe loadpe vss {0.15f*wire*cfactor}
Cw_loadpca loadpca vss {0.15f*wire*cfactor}
Cw_loadpcb loadpcb vss {0.15f*wire*cfactor}
Cw_loadpcc loadpcc vss {0.15f*wire*cfactor}
Cw_loadpcd loadpcd vss {0.15f*wire*cfactor}
Cw_loadpce loadpce vss {0.15f*wire*cfactor}
Cw_cmp cmp vss {0.15f*wire*cfactor}
Cw_vcpc vcpc vss {0.15f*wire*cfactor}
Cw_pumpn pumpn vss {0.15f*wire*cfactor}
Cw_tailnmid tailnmid vss {0.15f*wire*cfactor}
Cw_loadna loadna vss {0.15f*wire*cfactor}
Cw_loadnb loadnb vss {0.15f*wire*cfactor}
Cw_loadnc loadnc vss {0.15f*wire*cfactor}
Cw_loadnd loadnd vss {0.15f*wire*cfactor}
Cw_loadne loadne vss {0.15f*wire*cfactor}
Cw_loadnca loadnca vss {0.15f*wire*cfactor}
Cw_loadncb loadncb vss {0.15f*wire*cfactor}
Cw_loadncc loadncc vss {0.15f*wire*cfactor}
Cw_loadncd loadncd vss {0.15f*wire*cfactor}
Cw_loadnce loadnce vss {0.15f*wire*cfactor}
Cw_cmn cmn vss {0.15f*wire*cfactor}
Cw_vcnc vcnc vss {0.15f*wire*cfactor}
Cw_vcp vcp vss {0.15f*wire*cfactor}
Cw_vcn vcn vss {0.15f*wire*cfactor}
.ends rx_cml_to_cmos
