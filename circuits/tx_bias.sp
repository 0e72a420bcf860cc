* TX bias, swing-referenced replica
.subckt tx_bias vdd vss iref nbias

* amplifier current from the bench reference
Nref_top iref iref ref_mid vss nmos_lvt nfin=8 l=20n $ 100 uA, two bias units
Nref_bot ref_mid iref vss vss nmos_lvt nfin=8 l=20n
Namp_tail_top amp_tail iref amp_foot vss nmos_lvt nfin=4 l=20n $ 50 uA
Namp_tail_bot amp_foot iref vss vss nmos_lvt nfin=4 l=20n

* swing reference, a fixed share of vdd
* The ratio is 0.1642, so the replica drop is 115 mV at 0.70 V whatever rfactor is.
Rref_top vdd vref {3.3k*rfactor}
Rref_bot vref vss {16.8k*rfactor}

* replica segment at a quarter of a live segment at code 32
* Its load is four times 50 ohm, so its drop equals one level step (I times 50 ohm) and its
* drain sits where a pad sits with two segments on it.
Rrep vdd rep_drain {200*rfactor}
Nrep_switch rep_drain vdd rep_tail vss nmos_lvt nfin=160 l=20n $ live switch / 4, gate high as the on side
Nrep_fixed_top rep_tail nbias rep_fixed vss nmos_lvt nfin=38 l=20n $ live fixed part / 4
Nrep_fixed_bot rep_fixed nbias vss vss nmos_lvt nfin=38 l=20n
Nrep_enable rep_tail vdd rep_trim_0 vss nmos_lvt nfin=32 l=20n $ two unary cells / 4
Nrep_trim_0 rep_trim_0 nbias rep_trim_1 vss nmos_lvt nfin=32 l=20n
Nrep_trim_1 rep_trim_1 nbias rep_trim_2 vss nmos_lvt nfin=32 l=20n
Nrep_trim_2 rep_trim_2 nbias rep_trim_3 vss nmos_lvt nfin=32 l=20n
Nrep_trim_3 rep_trim_3 nbias rep_trim_4 vss nmos_lvt nfin=32 l=20n
Nrep_trim_4 rep_trim_4 nbias rep_trim_5 vss nmos_lvt nfin=32 l=20n
Nrep_trim_5 rep_trim_5 nbias rep_trim_6 vss nmos_lvt nfin=32 l=20n
Nrep_trim_6 rep_trim_6 nbias rep_trim_7 vss nmos_lvt nfin=32 l=20n
Nrep_trim_7 rep_trim_7 nbias rep_trim_8 vss nmos_lvt nfin=32 l=20n
Nrep_trim_8 rep_trim_8 nbias vss vss nmos_lvt nfin=32 l=20n

* preamplifier
Rpre_ref vdd pre_ref {8k*rfactor} $ 0.2 V drop puts the output near 0.5 V for the next pair
Rpre_rep vdd pre_rep {8k*rfactor}
Npre_ref_top pre_ref vref pre_ref_mid vss nmos_lvt nfin=96 l=20n $ wide and stacked for a small offset
Npre_ref_bot pre_ref_mid vref pre_tail vss nmos_lvt nfin=96 l=20n
Npre_rep_top pre_rep rep_drain pre_rep_mid vss nmos_lvt nfin=96 l=20n
Npre_rep_bot pre_rep_mid rep_drain pre_tail vss nmos_lvt nfin=96 l=20n
Npre_tail_top pre_tail iref pre_foot vss nmos_lvt nfin=4 l=20n $ 50 uA
Npre_tail_bot pre_foot iref vss vss nmos_lvt nfin=4 l=20n

* error amplifier
* A low replica drain raises pre_rep on the diode side, which raises amp_out and cuts the current.
Namp_ref_top amp_mirror pre_rep amp_ref vss nmos_lvt nfin=32 l=20n $ stacked for gain
Namp_ref_bot amp_ref pre_rep amp_tail vss nmos_lvt nfin=32 l=20n
Namp_rep_top amp_out pre_ref amp_rep vss nmos_lvt nfin=32 l=20n
Namp_rep_bot amp_rep pre_ref amp_tail vss nmos_lvt nfin=32 l=20n
Namp_load_a amp_mirror amp_mirror load_a vdd pmos_lvt nfin=64 l=20n $ wide, so the drains stay high enough for the pair
Namp_load_a1 load_a amp_mirror load_a1 vdd pmos_lvt nfin=64 l=20n
Namp_load_a2 load_a1 amp_mirror vdd vdd pmos_lvt nfin=64 l=20n
Namp_load_b amp_out amp_mirror load_b vdd pmos_lvt nfin=64 l=20n
Namp_load_b1 load_b amp_mirror load_b1 vdd pmos_lvt nfin=64 l=20n
Namp_load_b2 load_b1 amp_mirror vdd vdd pmos_lvt nfin=64 l=20n

* output stage
* nbias reaches 0.65 V at ss_hot, too close to vdd for a diode fed by a PMOS, so the PMOS
* drives nbias against a small sink and the loop is compensated around it.
Nout nbias amp_out vdd vdd pmos_lvt nfin=128 l=20n $ one device, so it still sources the sink with 12 mV across it
Nsink_top nbias iref sink_mid vss nmos_lvt nfin=2 l=20n $ 25 uA
Nsink_bot sink_mid iref vss vss nmos_lvt nfin=2 l=20n
Ccomp amp_out comp {2p*cfactor}
Rcomp comp nbias {5k*rfactor} $ moves the zero of the Miller loop into the left half plane

* hold nbias against tail kickback
Cfilter nbias vss {1p*cfactor}

* wire load
Cw_iref iref vss {0.15f*wire*cfactor}
Cw_ref_mid ref_mid vss {0.15f*wire*cfactor}
Cw_amp_tail amp_tail vss {0.15f*wire*cfactor}
Cw_pre_ref pre_ref vss {0.15f*wire*cfactor}
Cw_pre_rep pre_rep vss {0.15f*wire*cfactor}
Cw_pre_ref_mid pre_ref_mid vss {0.15f*wire*cfactor}
Cw_pre_rep_mid pre_rep_mid vss {0.15f*wire*cfactor}
Cw_pre_tail pre_tail vss {0.15f*wire*cfactor}
Cw_pre_foot pre_foot vss {0.15f*wire*cfactor}
Cw_amp_foot amp_foot vss {0.15f*wire*cfactor}
Cw_vref vref vss {0.15f*wire*cfactor}
Cw_rep_drain rep_drain vss {0.15f*wire*cfactor}
Cw_rep_tail rep_tail vss {0.15f*wire*cfactor}
Cw_rep_fixed rep_fixed vss {0.15f*wire*cfactor}
Cw_rep_trim_0 rep_trim_0 vss {0.15f*wire*cfactor}
Cw_rep_trim_1 rep_trim_1 vss {0.15f*wire*cfactor}
Cw_rep_trim_2 rep_trim_2 vss {0.15f*wire*cfactor}
Cw_rep_trim_3 rep_trim_3 vss {0.15f*wire*cfactor}
Cw_rep_trim_4 rep_trim_4 vss {0.15f*wire*cfactor}
Cw_rep_trim_5 rep_trim_5 vss {0.15f*wire*cfactor}
Cw_rep_trim_6 rep_trim_6 vss {0.15f*wire*cfactor}
Cw_rep_trim_7 rep_trim_7 vss {0.15f*wire*cfactor}
Cw_rep_trim_8 rep_trim_8 vss {0.15f*wire*cfactor}
Cw_amp_mirror amp_mirror vss {0.15f*wire*cfactor}
Cw_amp_out amp_out vss {0.15f*wire*cfactor}
Cw_load_a load_a vss {0.15f*wire*cfactor}
Cw_load_a1 load_a1 vss {0.15f*wire*cfactor}
Cw_amp_ref amp_ref vss {0.15f*wire*cfactor}
Cw_amp_rep amp_rep vss {0.15f*wire*cfactor}
Cw_load_b load_b vss {0.15f*wire*cfactor}
Cw_load_b1 load_b1 vss {0.15f*wire*cfactor}
Cw_sink_mid sink_mid vss {0.15f*wire*cfactor}
Cw_comp comp vss {0.15f*wire*cfactor}
Cw_nbias nbias vss {0.15f*wire*cfactor}
.ends tx_bias
