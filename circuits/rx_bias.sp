* rx_bias swing reference
.subckt rx_bias vdd vss iref nbias_buffer_a nbias_buffer_b nbias_delay_a nbias_delay_b nbias_clock

* amplifier tail from the bench reference
Nref iref iref vss vss nmos_lvt nfin=10 l=20n $ 10 uA a fin, as the amplifier tail
Ntail atail iref vss vss nmos_lvt nfin=2 l=20n $ 20 uA, weak inversion for gain

* target drop, a quarter of vdd, tapped at a quarter of vdd
Rtop vdd target {10k*rfactor}
Rbottom target tap {20k*rfactor}
Rtap tap vss {10k*rfactor}

* replica half stage at the receivers' tail density, 50 uA into 3.5 kohm at tt
Rreplica vdd replica {3.5k*rfactor}
Nrin replica target rsource vss nmos_lvt nfin=10 l=20n $ gate at the stages' input common mode, so the tail sees their drain voltage
Nrtail rsource ngate vss vss nmos_lvt nfin=10 l=20n $ 5 uA a fin, the unit of every receiver tail

* error amplifier, output falls while the replica drop is short
Nina amirror target atail vss nmos_lvt nfin=8 l=20n
Ninb ampout replica atail vss nmos_lvt nfin=8 l=20n
Nloada amirror amirror vdd vdd pmos_lvt nfin=6 l=20n
Nloadb ampout amirror vdd vdd pmos_lvt nfin=6 l=20n

* gate driver into a diode, the master of every tail
* The source has the mirror load's density, so the amplifier output sits at the mirror voltage at every
* corner and the short devices' low gain leaves little systematic error. The capacitor makes this node the
* dominant pole, well below the diode node's.
Nsource ngate ampout vdd vdd pmos_lvt nfin=30 l=20n $ 50 uA at the mirror density
Ndiode ngate ngate vss vss nmos_lvt nfin=10 l=20n $ same density as the replica tail
Ccomp ampout vdd {2p*cfactor}

* data master, the sum of three PMOS currents
* A loop current holds I*R, so a degenerated stage's gain follows gm/Id, and only a tenth of the data
* current comes from the loop. The PTAT branch gains current hot. The slow branch's PMOS is in triode at
* tt and hot, and at the cold corners its Vsg limits the branch, which cuts the current where gm/Id is
* highest. The clock line stays on the loop's own diode.
Nsource_data ndata ampout vdd vdd pmos_lvt nfin=3 l=20n $ 5 uA, a tenth of the loop current
Rslow vdd slow {11.4k*rfactor}
Nslow ndata tap slow vdd pmos_lvt nfin=275 l=20n $ 28 uA at tt, wide for weak inversion at cold
Rptat vdd ptat {5.57k*rfactor}
Nptat ndata ampout ptat vdd pmos_lvt nfin=227 l=20n $ 20 uA at tt, a twentieth of the loop source's density
Ndiode_data ndata ndata vss vss nmos_lvt nfin=10 l=20n $ same density as the replica tail

* one filtered line a stage group
* The data buffers' tails move with the pad common mode, which carries the forwarded clock, so each
* stage gets its own RC line to keep that kickback off the clock buffer and the other pair.
Rline1 ndata nbias_buffer_a {2k*rfactor}
Cline1 nbias_buffer_a vss {500f*cfactor}
Rline2 ndata nbias_buffer_b {2k*rfactor}
Cline2 nbias_buffer_b vss {500f*cfactor}
Rline3 ndata nbias_delay_a {2k*rfactor}
Cline3 nbias_delay_a vss {500f*cfactor}
Rline4 ndata nbias_delay_b {2k*rfactor}
Cline4 nbias_delay_b vss {500f*cfactor}
Rline5 ngate nbias_clock {2k*rfactor}
Cline5 nbias_clock vss {500f*cfactor}

* wire loads
Cw_iref iref vss {0.15f*wire*cfactor}
Cw_atail atail vss {0.15f*wire*cfactor}
Cw_target target vss {0.15f*wire*cfactor}
Cw_replica replica vss {0.15f*wire*cfactor}
Cw_rsource rsource vss {0.15f*wire*cfactor}
Cw_amirror amirror vss {0.15f*wire*cfactor}
Cw_ampout ampout vss {0.15f*wire*cfactor}
Cw_ngate ngate vss {0.15f*wire*cfactor}
Cw_tap tap vss {0.15f*wire*cfactor}
Cw_slow slow vss {0.15f*wire*cfactor}
Cw_ptat ptat vss {0.15f*wire*cfactor}
Cw_ndata ndata vss {0.15f*wire*cfactor}
.ends rx_bias
