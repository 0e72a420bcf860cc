* TX quarter-rate 4:1 mux
.subckt tx_mux4 vdd vss msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 q0 q1 q2 q3 nbias t1p t1n t2p t2n t3p t3n

* local flop clocks, one inverter on every q line
* The flops hang on these copies so that every q line sees the same load from the mux.
Nclock0_n qb0 q0 vss vss nmos_lvt nfin=2 l=20n
Nclock0_p qb0 q0 vdd vdd pmos_lvt nfin=2 l=20n
Nclock1_n qb1 q1 vss vss nmos_lvt nfin=2 l=20n
Nclock1_p qb1 q1 vdd vdd pmos_lvt nfin=2 l=20n
Nclock2_n qb2 q2 vss vss nmos_lvt nfin=2 l=20n
Nclock2_p qb2 q2 vdd vdd pmos_lvt nfin=2 l=20n
Nclock3_n qb3 q3 vss vss nmos_lvt nfin=2 l=20n
Nclock3_p qb3 q3 vdd vdd pmos_lvt nfin=2 l=20n

* retime the word at the q2 rising edge, minimum-size flops
* The bits change shortly after q0 rises, so q2 samples them mid-window.
* The flops keep their state through a gated inverter and a transmission gate, not a clocked
* inverter, because the stack node of a clocked inverter floats at DC. The 1 Gohm on each master node
* picks one state of the holding latch, without which the operating point fails at -40 C.
Nword_msb0_tmn msb0 qb2 word_msb0_m vss nmos_lvt nfin=1 l=20n
Nword_msb0_tmp msb0 qb0 word_msb0_m vdd pmos_lvt nfin=1 l=20n
Nword_msb0_im_n word_msb0_mb word_msb0_m vss vss nmos_lvt nfin=1 l=20n
Nword_msb0_im_p word_msb0_mb word_msb0_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb0_fm_n word_msb0_mf word_msb0_mb vss vss nmos_lvt nfin=1 l=20n
Nword_msb0_fm_p word_msb0_mf word_msb0_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb0_kmn word_msb0_mf qb0 word_msb0_m vss nmos_lvt nfin=1 l=20n
Nword_msb0_kmp word_msb0_mf qb2 word_msb0_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_msb0 word_msb0_m vss {1g*rfactor}
Nword_msb0_tsn word_msb0_mb qb0 word_msb0_s vss nmos_lvt nfin=1 l=20n
Nword_msb0_tsp word_msb0_mb qb2 word_msb0_s vdd pmos_lvt nfin=1 l=20n
Nword_msb0_is_n word_msb0 word_msb0_s vss vss nmos_lvt nfin=2 l=20n
Nword_msb0_is_p word_msb0 word_msb0_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_msb0_fs_n word_msb0_sf word_msb0 vss vss nmos_lvt nfin=1 l=20n
Nword_msb0_fs_p word_msb0_sf word_msb0 vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb0_ksn word_msb0_sf qb2 word_msb0_s vss nmos_lvt nfin=1 l=20n
Nword_msb0_ksp word_msb0_sf qb0 word_msb0_s vdd pmos_lvt nfin=1 l=20n
Nword_msb1_tmn msb1 qb2 word_msb1_m vss nmos_lvt nfin=1 l=20n
Nword_msb1_tmp msb1 qb0 word_msb1_m vdd pmos_lvt nfin=1 l=20n
Nword_msb1_im_n word_msb1_mb word_msb1_m vss vss nmos_lvt nfin=1 l=20n
Nword_msb1_im_p word_msb1_mb word_msb1_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb1_fm_n word_msb1_mf word_msb1_mb vss vss nmos_lvt nfin=1 l=20n
Nword_msb1_fm_p word_msb1_mf word_msb1_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb1_kmn word_msb1_mf qb0 word_msb1_m vss nmos_lvt nfin=1 l=20n
Nword_msb1_kmp word_msb1_mf qb2 word_msb1_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_msb1 word_msb1_m vss {1g*rfactor}
Nword_msb1_tsn word_msb1_mb qb0 word_msb1_s vss nmos_lvt nfin=1 l=20n
Nword_msb1_tsp word_msb1_mb qb2 word_msb1_s vdd pmos_lvt nfin=1 l=20n
Nword_msb1_is_n word_msb1 word_msb1_s vss vss nmos_lvt nfin=2 l=20n
Nword_msb1_is_p word_msb1 word_msb1_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_msb1_fs_n word_msb1_sf word_msb1 vss vss nmos_lvt nfin=1 l=20n
Nword_msb1_fs_p word_msb1_sf word_msb1 vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb1_ksn word_msb1_sf qb2 word_msb1_s vss nmos_lvt nfin=1 l=20n
Nword_msb1_ksp word_msb1_sf qb0 word_msb1_s vdd pmos_lvt nfin=1 l=20n
Nword_msb2_tmn msb2 qb2 word_msb2_m vss nmos_lvt nfin=1 l=20n
Nword_msb2_tmp msb2 qb0 word_msb2_m vdd pmos_lvt nfin=1 l=20n
Nword_msb2_im_n word_msb2_mb word_msb2_m vss vss nmos_lvt nfin=1 l=20n
Nword_msb2_im_p word_msb2_mb word_msb2_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb2_fm_n word_msb2_mf word_msb2_mb vss vss nmos_lvt nfin=1 l=20n
Nword_msb2_fm_p word_msb2_mf word_msb2_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb2_kmn word_msb2_mf qb0 word_msb2_m vss nmos_lvt nfin=1 l=20n
Nword_msb2_kmp word_msb2_mf qb2 word_msb2_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_msb2 word_msb2_m vss {1g*rfactor}
Nword_msb2_tsn word_msb2_mb qb0 word_msb2_s vss nmos_lvt nfin=1 l=20n
Nword_msb2_tsp word_msb2_mb qb2 word_msb2_s vdd pmos_lvt nfin=1 l=20n
Nword_msb2_is_n word_msb2 word_msb2_s vss vss nmos_lvt nfin=2 l=20n
Nword_msb2_is_p word_msb2 word_msb2_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_msb2_fs_n word_msb2_sf word_msb2 vss vss nmos_lvt nfin=1 l=20n
Nword_msb2_fs_p word_msb2_sf word_msb2 vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb2_ksn word_msb2_sf qb2 word_msb2_s vss nmos_lvt nfin=1 l=20n
Nword_msb2_ksp word_msb2_sf qb0 word_msb2_s vdd pmos_lvt nfin=1 l=20n
Nword_msb3_tmn msb3 qb2 word_msb3_m vss nmos_lvt nfin=1 l=20n
Nword_msb3_tmp msb3 qb0 word_msb3_m vdd pmos_lvt nfin=1 l=20n
Nword_msb3_im_n word_msb3_mb word_msb3_m vss vss nmos_lvt nfin=1 l=20n
Nword_msb3_im_p word_msb3_mb word_msb3_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb3_fm_n word_msb3_mf word_msb3_mb vss vss nmos_lvt nfin=1 l=20n
Nword_msb3_fm_p word_msb3_mf word_msb3_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb3_kmn word_msb3_mf qb0 word_msb3_m vss nmos_lvt nfin=1 l=20n
Nword_msb3_kmp word_msb3_mf qb2 word_msb3_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_msb3 word_msb3_m vss {1g*rfactor}
Nword_msb3_tsn word_msb3_mb qb0 word_msb3_s vss nmos_lvt nfin=1 l=20n
Nword_msb3_tsp word_msb3_mb qb2 word_msb3_s vdd pmos_lvt nfin=1 l=20n
Nword_msb3_is_n word_msb3 word_msb3_s vss vss nmos_lvt nfin=2 l=20n
Nword_msb3_is_p word_msb3 word_msb3_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_msb3_fs_n word_msb3_sf word_msb3 vss vss nmos_lvt nfin=1 l=20n
Nword_msb3_fs_p word_msb3_sf word_msb3 vdd vdd pmos_lvt nfin=1 l=20n
Nword_msb3_ksn word_msb3_sf qb2 word_msb3_s vss nmos_lvt nfin=1 l=20n
Nword_msb3_ksp word_msb3_sf qb0 word_msb3_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb0_tmn lsb0 qb2 word_lsb0_m vss nmos_lvt nfin=1 l=20n
Nword_lsb0_tmp lsb0 qb0 word_lsb0_m vdd pmos_lvt nfin=1 l=20n
Nword_lsb0_im_n word_lsb0_mb word_lsb0_m vss vss nmos_lvt nfin=1 l=20n
Nword_lsb0_im_p word_lsb0_mb word_lsb0_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb0_fm_n word_lsb0_mf word_lsb0_mb vss vss nmos_lvt nfin=1 l=20n
Nword_lsb0_fm_p word_lsb0_mf word_lsb0_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb0_kmn word_lsb0_mf qb0 word_lsb0_m vss nmos_lvt nfin=1 l=20n
Nword_lsb0_kmp word_lsb0_mf qb2 word_lsb0_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_lsb0 word_lsb0_m vss {1g*rfactor}
Nword_lsb0_tsn word_lsb0_mb qb0 word_lsb0_s vss nmos_lvt nfin=1 l=20n
Nword_lsb0_tsp word_lsb0_mb qb2 word_lsb0_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb0_is_n word_lsb0 word_lsb0_s vss vss nmos_lvt nfin=2 l=20n
Nword_lsb0_is_p word_lsb0 word_lsb0_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_lsb0_fs_n word_lsb0_sf word_lsb0 vss vss nmos_lvt nfin=1 l=20n
Nword_lsb0_fs_p word_lsb0_sf word_lsb0 vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb0_ksn word_lsb0_sf qb2 word_lsb0_s vss nmos_lvt nfin=1 l=20n
Nword_lsb0_ksp word_lsb0_sf qb0 word_lsb0_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb1_tmn lsb1 qb2 word_lsb1_m vss nmos_lvt nfin=1 l=20n
Nword_lsb1_tmp lsb1 qb0 word_lsb1_m vdd pmos_lvt nfin=1 l=20n
Nword_lsb1_im_n word_lsb1_mb word_lsb1_m vss vss nmos_lvt nfin=1 l=20n
Nword_lsb1_im_p word_lsb1_mb word_lsb1_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb1_fm_n word_lsb1_mf word_lsb1_mb vss vss nmos_lvt nfin=1 l=20n
Nword_lsb1_fm_p word_lsb1_mf word_lsb1_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb1_kmn word_lsb1_mf qb0 word_lsb1_m vss nmos_lvt nfin=1 l=20n
Nword_lsb1_kmp word_lsb1_mf qb2 word_lsb1_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_lsb1 word_lsb1_m vss {1g*rfactor}
Nword_lsb1_tsn word_lsb1_mb qb0 word_lsb1_s vss nmos_lvt nfin=1 l=20n
Nword_lsb1_tsp word_lsb1_mb qb2 word_lsb1_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb1_is_n word_lsb1 word_lsb1_s vss vss nmos_lvt nfin=2 l=20n
Nword_lsb1_is_p word_lsb1 word_lsb1_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_lsb1_fs_n word_lsb1_sf word_lsb1 vss vss nmos_lvt nfin=1 l=20n
Nword_lsb1_fs_p word_lsb1_sf word_lsb1 vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb1_ksn word_lsb1_sf qb2 word_lsb1_s vss nmos_lvt nfin=1 l=20n
Nword_lsb1_ksp word_lsb1_sf qb0 word_lsb1_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb2_tmn lsb2 qb2 word_lsb2_m vss nmos_lvt nfin=1 l=20n
Nword_lsb2_tmp lsb2 qb0 word_lsb2_m vdd pmos_lvt nfin=1 l=20n
Nword_lsb2_im_n word_lsb2_mb word_lsb2_m vss vss nmos_lvt nfin=1 l=20n
Nword_lsb2_im_p word_lsb2_mb word_lsb2_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb2_fm_n word_lsb2_mf word_lsb2_mb vss vss nmos_lvt nfin=1 l=20n
Nword_lsb2_fm_p word_lsb2_mf word_lsb2_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb2_kmn word_lsb2_mf qb0 word_lsb2_m vss nmos_lvt nfin=1 l=20n
Nword_lsb2_kmp word_lsb2_mf qb2 word_lsb2_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_lsb2 word_lsb2_m vss {1g*rfactor}
Nword_lsb2_tsn word_lsb2_mb qb0 word_lsb2_s vss nmos_lvt nfin=1 l=20n
Nword_lsb2_tsp word_lsb2_mb qb2 word_lsb2_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb2_is_n word_lsb2 word_lsb2_s vss vss nmos_lvt nfin=2 l=20n
Nword_lsb2_is_p word_lsb2 word_lsb2_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_lsb2_fs_n word_lsb2_sf word_lsb2 vss vss nmos_lvt nfin=1 l=20n
Nword_lsb2_fs_p word_lsb2_sf word_lsb2 vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb2_ksn word_lsb2_sf qb2 word_lsb2_s vss nmos_lvt nfin=1 l=20n
Nword_lsb2_ksp word_lsb2_sf qb0 word_lsb2_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb3_tmn lsb3 qb2 word_lsb3_m vss nmos_lvt nfin=1 l=20n
Nword_lsb3_tmp lsb3 qb0 word_lsb3_m vdd pmos_lvt nfin=1 l=20n
Nword_lsb3_im_n word_lsb3_mb word_lsb3_m vss vss nmos_lvt nfin=1 l=20n
Nword_lsb3_im_p word_lsb3_mb word_lsb3_m vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb3_fm_n word_lsb3_mf word_lsb3_mb vss vss nmos_lvt nfin=1 l=20n
Nword_lsb3_fm_p word_lsb3_mf word_lsb3_mb vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb3_kmn word_lsb3_mf qb0 word_lsb3_m vss nmos_lvt nfin=1 l=20n
Nword_lsb3_kmp word_lsb3_mf qb2 word_lsb3_m vdd pmos_lvt nfin=1 l=20n
Rkeep_word_lsb3 word_lsb3_m vss {1g*rfactor}
Nword_lsb3_tsn word_lsb3_mb qb0 word_lsb3_s vss nmos_lvt nfin=1 l=20n
Nword_lsb3_tsp word_lsb3_mb qb2 word_lsb3_s vdd pmos_lvt nfin=1 l=20n
Nword_lsb3_is_n word_lsb3 word_lsb3_s vss vss nmos_lvt nfin=2 l=20n
Nword_lsb3_is_p word_lsb3 word_lsb3_s vdd vdd pmos_lvt nfin=2 l=20n
Nword_lsb3_fs_n word_lsb3_sf word_lsb3 vss vss nmos_lvt nfin=1 l=20n
Nword_lsb3_fs_p word_lsb3_sf word_lsb3 vdd vdd pmos_lvt nfin=1 l=20n
Nword_lsb3_ksn word_lsb3_sf qb2 word_lsb3_s vss nmos_lvt nfin=1 l=20n
Nword_lsb3_ksp word_lsb3_sf qb0 word_lsb3_s vdd pmos_lvt nfin=1 l=20n

* hold slots 1 to 3 for their own windows
* Slot 0 is used straight from the word register. Slots 1, 2 and 3 are taken over at q3, q0 and q1,
* so every slot is stable for a quarter period either side of its window and all four keep one latency.
Nslot_msb1_tmn word_msb1 qb3 slot_msb1_m vss nmos_lvt nfin=1 l=20n
Nslot_msb1_tmp word_msb1 qb1 slot_msb1_m vdd pmos_lvt nfin=1 l=20n
Nslot_msb1_im_n slot_msb1_mb slot_msb1_m vss vss nmos_lvt nfin=1 l=20n
Nslot_msb1_im_p slot_msb1_mb slot_msb1_m vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb1_fm_n slot_msb1_mf slot_msb1_mb vss vss nmos_lvt nfin=1 l=20n
Nslot_msb1_fm_p slot_msb1_mf slot_msb1_mb vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb1_kmn slot_msb1_mf qb1 slot_msb1_m vss nmos_lvt nfin=1 l=20n
Nslot_msb1_kmp slot_msb1_mf qb3 slot_msb1_m vdd pmos_lvt nfin=1 l=20n
Rkeep_slot_msb1 slot_msb1_m vss {1g*rfactor}
Nslot_msb1_tsn slot_msb1_mb qb1 slot_msb1_s vss nmos_lvt nfin=1 l=20n
Nslot_msb1_tsp slot_msb1_mb qb3 slot_msb1_s vdd pmos_lvt nfin=1 l=20n
Nslot_msb1_is_n slot_msb1 slot_msb1_s vss vss nmos_lvt nfin=2 l=20n
Nslot_msb1_is_p slot_msb1 slot_msb1_s vdd vdd pmos_lvt nfin=2 l=20n
Nslot_msb1_fs_n slot_msb1_sf slot_msb1 vss vss nmos_lvt nfin=1 l=20n
Nslot_msb1_fs_p slot_msb1_sf slot_msb1 vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb1_ksn slot_msb1_sf qb3 slot_msb1_s vss nmos_lvt nfin=1 l=20n
Nslot_msb1_ksp slot_msb1_sf qb1 slot_msb1_s vdd pmos_lvt nfin=1 l=20n
Nslot_lsb1_tmn word_lsb1 qb3 slot_lsb1_m vss nmos_lvt nfin=1 l=20n
Nslot_lsb1_tmp word_lsb1 qb1 slot_lsb1_m vdd pmos_lvt nfin=1 l=20n
Nslot_lsb1_im_n slot_lsb1_mb slot_lsb1_m vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb1_im_p slot_lsb1_mb slot_lsb1_m vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb1_fm_n slot_lsb1_mf slot_lsb1_mb vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb1_fm_p slot_lsb1_mf slot_lsb1_mb vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb1_kmn slot_lsb1_mf qb1 slot_lsb1_m vss nmos_lvt nfin=1 l=20n
Nslot_lsb1_kmp slot_lsb1_mf qb3 slot_lsb1_m vdd pmos_lvt nfin=1 l=20n
Rkeep_slot_lsb1 slot_lsb1_m vss {1g*rfactor}
Nslot_lsb1_tsn slot_lsb1_mb qb1 slot_lsb1_s vss nmos_lvt nfin=1 l=20n
Nslot_lsb1_tsp slot_lsb1_mb qb3 slot_lsb1_s vdd pmos_lvt nfin=1 l=20n
Nslot_lsb1_is_n slot_lsb1 slot_lsb1_s vss vss nmos_lvt nfin=2 l=20n
Nslot_lsb1_is_p slot_lsb1 slot_lsb1_s vdd vdd pmos_lvt nfin=2 l=20n
Nslot_lsb1_fs_n slot_lsb1_sf slot_lsb1 vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb1_fs_p slot_lsb1_sf slot_lsb1 vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb1_ksn slot_lsb1_sf qb3 slot_lsb1_s vss nmos_lvt nfin=1 l=20n
Nslot_lsb1_ksp slot_lsb1_sf qb1 slot_lsb1_s vdd pmos_lvt nfin=1 l=20n
Nslot_msb2_tmn word_msb2 qb0 slot_msb2_m vss nmos_lvt nfin=1 l=20n
Nslot_msb2_tmp word_msb2 qb2 slot_msb2_m vdd pmos_lvt nfin=1 l=20n
Nslot_msb2_im_n slot_msb2_mb slot_msb2_m vss vss nmos_lvt nfin=1 l=20n
Nslot_msb2_im_p slot_msb2_mb slot_msb2_m vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb2_fm_n slot_msb2_mf slot_msb2_mb vss vss nmos_lvt nfin=1 l=20n
Nslot_msb2_fm_p slot_msb2_mf slot_msb2_mb vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb2_kmn slot_msb2_mf qb2 slot_msb2_m vss nmos_lvt nfin=1 l=20n
Nslot_msb2_kmp slot_msb2_mf qb0 slot_msb2_m vdd pmos_lvt nfin=1 l=20n
Rkeep_slot_msb2 slot_msb2_m vss {1g*rfactor}
Nslot_msb2_tsn slot_msb2_mb qb2 slot_msb2_s vss nmos_lvt nfin=1 l=20n
Nslot_msb2_tsp slot_msb2_mb qb0 slot_msb2_s vdd pmos_lvt nfin=1 l=20n
Nslot_msb2_is_n slot_msb2 slot_msb2_s vss vss nmos_lvt nfin=2 l=20n
Nslot_msb2_is_p slot_msb2 slot_msb2_s vdd vdd pmos_lvt nfin=2 l=20n
Nslot_msb2_fs_n slot_msb2_sf slot_msb2 vss vss nmos_lvt nfin=1 l=20n
Nslot_msb2_fs_p slot_msb2_sf slot_msb2 vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb2_ksn slot_msb2_sf qb0 slot_msb2_s vss nmos_lvt nfin=1 l=20n
Nslot_msb2_ksp slot_msb2_sf qb2 slot_msb2_s vdd pmos_lvt nfin=1 l=20n
Nslot_lsb2_tmn word_lsb2 qb0 slot_lsb2_m vss nmos_lvt nfin=1 l=20n
Nslot_lsb2_tmp word_lsb2 qb2 slot_lsb2_m vdd pmos_lvt nfin=1 l=20n
Nslot_lsb2_im_n slot_lsb2_mb slot_lsb2_m vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb2_im_p slot_lsb2_mb slot_lsb2_m vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb2_fm_n slot_lsb2_mf slot_lsb2_mb vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb2_fm_p slot_lsb2_mf slot_lsb2_mb vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb2_kmn slot_lsb2_mf qb2 slot_lsb2_m vss nmos_lvt nfin=1 l=20n
Nslot_lsb2_kmp slot_lsb2_mf qb0 slot_lsb2_m vdd pmos_lvt nfin=1 l=20n
Rkeep_slot_lsb2 slot_lsb2_m vss {1g*rfactor}
Nslot_lsb2_tsn slot_lsb2_mb qb2 slot_lsb2_s vss nmos_lvt nfin=1 l=20n
Nslot_lsb2_tsp slot_lsb2_mb qb0 slot_lsb2_s vdd pmos_lvt nfin=1 l=20n
Nslot_lsb2_is_n slot_lsb2 slot_lsb2_s vss vss nmos_lvt nfin=2 l=20n
Nslot_lsb2_is_p slot_lsb2 slot_lsb2_s vdd vdd pmos_lvt nfin=2 l=20n
Nslot_lsb2_fs_n slot_lsb2_sf slot_lsb2 vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb2_fs_p slot_lsb2_sf slot_lsb2 vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb2_ksn slot_lsb2_sf qb0 slot_lsb2_s vss nmos_lvt nfin=1 l=20n
Nslot_lsb2_ksp slot_lsb2_sf qb2 slot_lsb2_s vdd pmos_lvt nfin=1 l=20n
Nslot_msb3_tmn word_msb3 qb1 slot_msb3_m vss nmos_lvt nfin=1 l=20n
Nslot_msb3_tmp word_msb3 qb3 slot_msb3_m vdd pmos_lvt nfin=1 l=20n
Nslot_msb3_im_n slot_msb3_mb slot_msb3_m vss vss nmos_lvt nfin=1 l=20n
Nslot_msb3_im_p slot_msb3_mb slot_msb3_m vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb3_fm_n slot_msb3_mf slot_msb3_mb vss vss nmos_lvt nfin=1 l=20n
Nslot_msb3_fm_p slot_msb3_mf slot_msb3_mb vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb3_kmn slot_msb3_mf qb3 slot_msb3_m vss nmos_lvt nfin=1 l=20n
Nslot_msb3_kmp slot_msb3_mf qb1 slot_msb3_m vdd pmos_lvt nfin=1 l=20n
Rkeep_slot_msb3 slot_msb3_m vss {1g*rfactor}
Nslot_msb3_tsn slot_msb3_mb qb3 slot_msb3_s vss nmos_lvt nfin=1 l=20n
Nslot_msb3_tsp slot_msb3_mb qb1 slot_msb3_s vdd pmos_lvt nfin=1 l=20n
Nslot_msb3_is_n slot_msb3 slot_msb3_s vss vss nmos_lvt nfin=2 l=20n
Nslot_msb3_is_p slot_msb3 slot_msb3_s vdd vdd pmos_lvt nfin=2 l=20n
Nslot_msb3_fs_n slot_msb3_sf slot_msb3 vss vss nmos_lvt nfin=1 l=20n
Nslot_msb3_fs_p slot_msb3_sf slot_msb3 vdd vdd pmos_lvt nfin=1 l=20n
Nslot_msb3_ksn slot_msb3_sf qb1 slot_msb3_s vss nmos_lvt nfin=1 l=20n
Nslot_msb3_ksp slot_msb3_sf qb3 slot_msb3_s vdd pmos_lvt nfin=1 l=20n
Nslot_lsb3_tmn word_lsb3 qb1 slot_lsb3_m vss nmos_lvt nfin=1 l=20n
Nslot_lsb3_tmp word_lsb3 qb3 slot_lsb3_m vdd pmos_lvt nfin=1 l=20n
Nslot_lsb3_im_n slot_lsb3_mb slot_lsb3_m vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb3_im_p slot_lsb3_mb slot_lsb3_m vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb3_fm_n slot_lsb3_mf slot_lsb3_mb vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb3_fm_p slot_lsb3_mf slot_lsb3_mb vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb3_kmn slot_lsb3_mf qb3 slot_lsb3_m vss nmos_lvt nfin=1 l=20n
Nslot_lsb3_kmp slot_lsb3_mf qb1 slot_lsb3_m vdd pmos_lvt nfin=1 l=20n
Rkeep_slot_lsb3 slot_lsb3_m vss {1g*rfactor}
Nslot_lsb3_tsn slot_lsb3_mb qb3 slot_lsb3_s vss nmos_lvt nfin=1 l=20n
Nslot_lsb3_tsp slot_lsb3_mb qb1 slot_lsb3_s vdd pmos_lvt nfin=1 l=20n
Nslot_lsb3_is_n slot_lsb3 slot_lsb3_s vss vss nmos_lvt nfin=2 l=20n
Nslot_lsb3_is_p slot_lsb3 slot_lsb3_s vdd vdd pmos_lvt nfin=2 l=20n
Nslot_lsb3_fs_n slot_lsb3_sf slot_lsb3 vss vss nmos_lvt nfin=1 l=20n
Nslot_lsb3_fs_p slot_lsb3_sf slot_lsb3 vdd vdd pmos_lvt nfin=1 l=20n
Nslot_lsb3_ksn slot_lsb3_sf qb1 slot_lsb3_s vss nmos_lvt nfin=1 l=20n
Nslot_lsb3_ksp slot_lsb3_sf qb3 slot_lsb3_s vdd pmos_lvt nfin=1 l=20n

* decode Gray to thermometer, off the timing path
Ndec1_0_pa dec1_0_x word_msb0 vdd vdd pmos_lvt nfin=4 l=20n
Ndec1_0_pb t1b_0 word_lsb0 dec1_0_x vdd pmos_lvt nfin=4 l=20n
Ndec1_0_na t1b_0 word_msb0 vss vss nmos_lvt nfin=2 l=20n
Ndec1_0_nb t1b_0 word_lsb0 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_0_n t1_0 t1b_0 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_0_p t1_0 t1b_0 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2b_0_n t2b_0 word_msb0 vss vss nmos_lvt nfin=2 l=20n
Ndec2b_0_p t2b_0 word_msb0 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2_0_n t2_0 t2b_0 vss vss nmos_lvt nfin=2 l=20n
Ndec2_0_p t2_0 t2b_0 vdd vdd pmos_lvt nfin=2 l=20n
Ndecl_0_n lsbb_0 word_lsb0 vss vss nmos_lvt nfin=1 l=20n
Ndecl_0_p lsbb_0 word_lsb0 vdd vdd pmos_lvt nfin=1 l=20n
Ndec3b_0_na t3b_0 word_msb0 dec3b_0_x vss nmos_lvt nfin=4 l=20n
Ndec3b_0_nb dec3b_0_x lsbb_0 vss vss nmos_lvt nfin=4 l=20n
Ndec3b_0_pa t3b_0 word_msb0 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_0_pb t3b_0 lsbb_0 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_0_n t3_0 t3b_0 vss vss nmos_lvt nfin=2 l=20n
Ndec3_0_p t3_0 t3b_0 vdd vdd pmos_lvt nfin=2 l=20n
Ndec1_1_pa dec1_1_x slot_msb1 vdd vdd pmos_lvt nfin=4 l=20n
Ndec1_1_pb t1b_1 slot_lsb1 dec1_1_x vdd pmos_lvt nfin=4 l=20n
Ndec1_1_na t1b_1 slot_msb1 vss vss nmos_lvt nfin=2 l=20n
Ndec1_1_nb t1b_1 slot_lsb1 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_1_n t1_1 t1b_1 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_1_p t1_1 t1b_1 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2b_1_n t2b_1 slot_msb1 vss vss nmos_lvt nfin=2 l=20n
Ndec2b_1_p t2b_1 slot_msb1 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2_1_n t2_1 t2b_1 vss vss nmos_lvt nfin=2 l=20n
Ndec2_1_p t2_1 t2b_1 vdd vdd pmos_lvt nfin=2 l=20n
Ndecl_1_n lsbb_1 slot_lsb1 vss vss nmos_lvt nfin=1 l=20n
Ndecl_1_p lsbb_1 slot_lsb1 vdd vdd pmos_lvt nfin=1 l=20n
Ndec3b_1_na t3b_1 slot_msb1 dec3b_1_x vss nmos_lvt nfin=4 l=20n
Ndec3b_1_nb dec3b_1_x lsbb_1 vss vss nmos_lvt nfin=4 l=20n
Ndec3b_1_pa t3b_1 slot_msb1 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_1_pb t3b_1 lsbb_1 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_1_n t3_1 t3b_1 vss vss nmos_lvt nfin=2 l=20n
Ndec3_1_p t3_1 t3b_1 vdd vdd pmos_lvt nfin=2 l=20n
Ndec1_2_pa dec1_2_x slot_msb2 vdd vdd pmos_lvt nfin=4 l=20n
Ndec1_2_pb t1b_2 slot_lsb2 dec1_2_x vdd pmos_lvt nfin=4 l=20n
Ndec1_2_na t1b_2 slot_msb2 vss vss nmos_lvt nfin=2 l=20n
Ndec1_2_nb t1b_2 slot_lsb2 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_2_n t1_2 t1b_2 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_2_p t1_2 t1b_2 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2b_2_n t2b_2 slot_msb2 vss vss nmos_lvt nfin=2 l=20n
Ndec2b_2_p t2b_2 slot_msb2 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2_2_n t2_2 t2b_2 vss vss nmos_lvt nfin=2 l=20n
Ndec2_2_p t2_2 t2b_2 vdd vdd pmos_lvt nfin=2 l=20n
Ndecl_2_n lsbb_2 slot_lsb2 vss vss nmos_lvt nfin=1 l=20n
Ndecl_2_p lsbb_2 slot_lsb2 vdd vdd pmos_lvt nfin=1 l=20n
Ndec3b_2_na t3b_2 slot_msb2 dec3b_2_x vss nmos_lvt nfin=4 l=20n
Ndec3b_2_nb dec3b_2_x lsbb_2 vss vss nmos_lvt nfin=4 l=20n
Ndec3b_2_pa t3b_2 slot_msb2 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_2_pb t3b_2 lsbb_2 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_2_n t3_2 t3b_2 vss vss nmos_lvt nfin=2 l=20n
Ndec3_2_p t3_2 t3b_2 vdd vdd pmos_lvt nfin=2 l=20n
Ndec1_3_pa dec1_3_x slot_msb3 vdd vdd pmos_lvt nfin=4 l=20n
Ndec1_3_pb t1b_3 slot_lsb3 dec1_3_x vdd pmos_lvt nfin=4 l=20n
Ndec1_3_na t1b_3 slot_msb3 vss vss nmos_lvt nfin=2 l=20n
Ndec1_3_nb t1b_3 slot_lsb3 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_3_n t1_3 t1b_3 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_3_p t1_3 t1b_3 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2b_3_n t2b_3 slot_msb3 vss vss nmos_lvt nfin=2 l=20n
Ndec2b_3_p t2b_3 slot_msb3 vdd vdd pmos_lvt nfin=2 l=20n
Ndec2_3_n t2_3 t2b_3 vss vss nmos_lvt nfin=2 l=20n
Ndec2_3_p t2_3 t2b_3 vdd vdd pmos_lvt nfin=2 l=20n
Ndecl_3_n lsbb_3 slot_lsb3 vss vss nmos_lvt nfin=1 l=20n
Ndecl_3_p lsbb_3 slot_lsb3 vdd vdd pmos_lvt nfin=1 l=20n
Ndec3b_3_na t3b_3 slot_msb3 dec3b_3_x vss nmos_lvt nfin=4 l=20n
Ndec3b_3_nb dec3b_3_x lsbb_3 vss vss nmos_lvt nfin=4 l=20n
Ndec3b_3_pa t3b_3 slot_msb3 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_3_pb t3b_3 lsbb_3 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_3_n t3_3 t3b_3 vss vss nmos_lvt nfin=2 l=20n
Ndec3_3_p t3_3 t3b_3 vdd vdd pmos_lvt nfin=2 l=20n

* slot pulses, active low, slot k while qk and q(k-1) are high
* The pull-down is made stronger than the pull-up so that the next slot opens before the last one closes.
Npulse0_na pulseb0 q0 pulse0_x vss nmos_lvt nfin=16 l=20n $ fast turn-on
Npulse0_nb pulse0_x q3 vss vss nmos_lvt nfin=16 l=20n
Npulse0_pa pulseb0 q0 vdd vdd pmos_lvt nfin=6 l=20n
Npulse0_pb pulseb0 q3 vdd vdd pmos_lvt nfin=6 l=20n
Npulse1_na pulseb1 q1 pulse1_x vss nmos_lvt nfin=16 l=20n
Npulse1_nb pulse1_x q0 vss vss nmos_lvt nfin=16 l=20n
Npulse1_pa pulseb1 q1 vdd vdd pmos_lvt nfin=6 l=20n
Npulse1_pb pulseb1 q0 vdd vdd pmos_lvt nfin=6 l=20n
Npulse2_na pulseb2 q2 pulse2_x vss nmos_lvt nfin=16 l=20n
Npulse2_nb pulse2_x q1 vss vss nmos_lvt nfin=16 l=20n
Npulse2_pa pulseb2 q2 vdd vdd pmos_lvt nfin=6 l=20n
Npulse2_pb pulseb2 q1 vdd vdd pmos_lvt nfin=6 l=20n
Npulse3_na pulseb3 q3 pulse3_x vss nmos_lvt nfin=16 l=20n
Npulse3_nb pulse3_x q2 vss vss nmos_lvt nfin=16 l=20n
Npulse3_pa pulseb3 q3 vdd vdd pmos_lvt nfin=6 l=20n
Npulse3_pb pulseb3 q2 vdd vdd pmos_lvt nfin=6 l=20n

* gate each thermometer bit with its slot
* Weak pull-down on purpose, as above, so that adjacent branches overlap by a few ps.
Ngate1n_0_pa gate1n_0_x t1b_0 vdd vdd pmos_lvt nfin=16 l=20n $ 16 fins for a 10 ps turn-on into 96
Ngate1n_0_pb g1n_0 pulseb0 gate1n_0_x vdd pmos_lvt nfin=16 l=20n
Ngate1n_0_na g1n_0 t1b_0 vss vss nmos_lvt nfin=4 l=20n
Ngate1n_0_nb g1n_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_0_pa gate1p_0_x t1_0 vdd vdd pmos_lvt nfin=16 l=20n
Ngate1p_0_pb g1p_0 pulseb0 gate1p_0_x vdd pmos_lvt nfin=16 l=20n
Ngate1p_0_na g1p_0 t1_0 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_0_nb g1p_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate1n_1_pa gate1n_1_x t1b_1 vdd vdd pmos_lvt nfin=16 l=20n
Ngate1n_1_pb g1n_1 pulseb1 gate1n_1_x vdd pmos_lvt nfin=16 l=20n
Ngate1n_1_na g1n_1 t1b_1 vss vss nmos_lvt nfin=4 l=20n
Ngate1n_1_nb g1n_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_1_pa gate1p_1_x t1_1 vdd vdd pmos_lvt nfin=16 l=20n
Ngate1p_1_pb g1p_1 pulseb1 gate1p_1_x vdd pmos_lvt nfin=16 l=20n
Ngate1p_1_na g1p_1 t1_1 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_1_nb g1p_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate1n_2_pa gate1n_2_x t1b_2 vdd vdd pmos_lvt nfin=16 l=20n
Ngate1n_2_pb g1n_2 pulseb2 gate1n_2_x vdd pmos_lvt nfin=16 l=20n
Ngate1n_2_na g1n_2 t1b_2 vss vss nmos_lvt nfin=4 l=20n
Ngate1n_2_nb g1n_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_2_pa gate1p_2_x t1_2 vdd vdd pmos_lvt nfin=16 l=20n
Ngate1p_2_pb g1p_2 pulseb2 gate1p_2_x vdd pmos_lvt nfin=16 l=20n
Ngate1p_2_na g1p_2 t1_2 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_2_nb g1p_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate1n_3_pa gate1n_3_x t1b_3 vdd vdd pmos_lvt nfin=16 l=20n
Ngate1n_3_pb g1n_3 pulseb3 gate1n_3_x vdd pmos_lvt nfin=16 l=20n
Ngate1n_3_na g1n_3 t1b_3 vss vss nmos_lvt nfin=4 l=20n
Ngate1n_3_nb g1n_3 pulseb3 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_3_pa gate1p_3_x t1_3 vdd vdd pmos_lvt nfin=16 l=20n
Ngate1p_3_pb g1p_3 pulseb3 gate1p_3_x vdd pmos_lvt nfin=16 l=20n
Ngate1p_3_na g1p_3 t1_3 vss vss nmos_lvt nfin=4 l=20n
Ngate1p_3_nb g1p_3 pulseb3 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_0_pa gate2n_0_x t2b_0 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_0_pb g2n_0 pulseb0 gate2n_0_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_0_na g2n_0 t2b_0 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_0_nb g2n_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_0_pa gate2p_0_x t2_0 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_0_pb g2p_0 pulseb0 gate2p_0_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_0_na g2p_0 t2_0 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_0_nb g2p_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_1_pa gate2n_1_x t2b_1 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_1_pb g2n_1 pulseb1 gate2n_1_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_1_na g2n_1 t2b_1 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_1_nb g2n_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_1_pa gate2p_1_x t2_1 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_1_pb g2p_1 pulseb1 gate2p_1_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_1_na g2p_1 t2_1 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_1_nb g2p_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_2_pa gate2n_2_x t2b_2 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_2_pb g2n_2 pulseb2 gate2n_2_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_2_na g2n_2 t2b_2 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_2_nb g2n_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_2_pa gate2p_2_x t2_2 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_2_pb g2p_2 pulseb2 gate2p_2_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_2_na g2p_2 t2_2 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_2_nb g2p_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_3_pa gate2n_3_x t2b_3 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_3_pb g2n_3 pulseb3 gate2n_3_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_3_na g2n_3 t2b_3 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_3_nb g2n_3 pulseb3 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_3_pa gate2p_3_x t2_3 vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_3_pb g2p_3 pulseb3 gate2p_3_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_3_na g2p_3 t2_3 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_3_nb g2p_3 pulseb3 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_0_pa gate3n_0_x t3b_0 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3n_0_pb g3n_0 pulseb0 gate3n_0_x vdd pmos_lvt nfin=16 l=20n
Ngate3n_0_na g3n_0 t3b_0 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_0_nb g3n_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_0_pa gate3p_0_x t3_0 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3p_0_pb g3p_0 pulseb0 gate3p_0_x vdd pmos_lvt nfin=16 l=20n
Ngate3p_0_na g3p_0 t3_0 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_0_nb g3p_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_1_pa gate3n_1_x t3b_1 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3n_1_pb g3n_1 pulseb1 gate3n_1_x vdd pmos_lvt nfin=16 l=20n
Ngate3n_1_na g3n_1 t3b_1 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_1_nb g3n_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_1_pa gate3p_1_x t3_1 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3p_1_pb g3p_1 pulseb1 gate3p_1_x vdd pmos_lvt nfin=16 l=20n
Ngate3p_1_na g3p_1 t3_1 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_1_nb g3p_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_2_pa gate3n_2_x t3b_2 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3n_2_pb g3n_2 pulseb2 gate3n_2_x vdd pmos_lvt nfin=16 l=20n
Ngate3n_2_na g3n_2 t3b_2 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_2_nb g3n_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_2_pa gate3p_2_x t3_2 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3p_2_pb g3p_2 pulseb2 gate3p_2_x vdd pmos_lvt nfin=16 l=20n
Ngate3p_2_na g3p_2 t3_2 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_2_nb g3p_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_3_pa gate3n_3_x t3b_3 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3n_3_pb g3n_3 pulseb3 gate3n_3_x vdd pmos_lvt nfin=16 l=20n
Ngate3n_3_na g3n_3 t3b_3 vss vss nmos_lvt nfin=4 l=20n
Ngate3n_3_nb g3n_3 pulseb3 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_3_pa gate3p_3_x t3_3 vdd vdd pmos_lvt nfin=16 l=20n
Ngate3p_3_pb g3p_3 pulseb3 gate3p_3_x vdd pmos_lvt nfin=16 l=20n
Ngate3p_3_na g3p_3 t3_3 vss vss nmos_lvt nfin=4 l=20n
Ngate3p_3_nb g3p_3 pulseb3 vss vss nmos_lvt nfin=4 l=20n

* channel 1
Rload1p vdd t1p {880*rfactor}
Rload1n vdd t1n {880*rfactor}
Nswitch1n_0 t1n g1n_0 tail1 vss nmos_lvt nfin=96 l=20n $ keeps the tail above 0.25 V at ss
Nswitch1p_0 t1p g1p_0 tail1 vss nmos_lvt nfin=96 l=20n
Nswitch1n_1 t1n g1n_1 tail1 vss nmos_lvt nfin=96 l=20n
Nswitch1p_1 t1p g1p_1 tail1 vss nmos_lvt nfin=96 l=20n
Nswitch1n_2 t1n g1n_2 tail1 vss nmos_lvt nfin=96 l=20n
Nswitch1p_2 t1p g1p_2 tail1 vss nmos_lvt nfin=96 l=20n
Nswitch1n_3 t1n g1n_3 tail1 vss nmos_lvt nfin=96 l=20n
Nswitch1p_3 t1p g1p_3 tail1 vss nmos_lvt nfin=96 l=20n
Ntail1_top tail1 nbias tail1_mid vss nmos_lvt nfin=40 l=20n $ 0.5 mA, 10 bias units
Ntail1_bot tail1_mid nbias vss vss nmos_lvt nfin=40 l=20n

* channel 2
Rload2p vdd t2p {880*rfactor}
Rload2n vdd t2n {880*rfactor}
Nswitch2n_0 t2n g2n_0 tail2 vss nmos_lvt nfin=96 l=20n $ keeps the tail above 0.25 V at ss
Nswitch2p_0 t2p g2p_0 tail2 vss nmos_lvt nfin=96 l=20n
Nswitch2n_1 t2n g2n_1 tail2 vss nmos_lvt nfin=96 l=20n
Nswitch2p_1 t2p g2p_1 tail2 vss nmos_lvt nfin=96 l=20n
Nswitch2n_2 t2n g2n_2 tail2 vss nmos_lvt nfin=96 l=20n
Nswitch2p_2 t2p g2p_2 tail2 vss nmos_lvt nfin=96 l=20n
Nswitch2n_3 t2n g2n_3 tail2 vss nmos_lvt nfin=96 l=20n
Nswitch2p_3 t2p g2p_3 tail2 vss nmos_lvt nfin=96 l=20n
Ntail2_top tail2 nbias tail2_mid vss nmos_lvt nfin=40 l=20n $ 0.5 mA, 10 bias units
Ntail2_bot tail2_mid nbias vss vss nmos_lvt nfin=40 l=20n

* channel 3
Rload3p vdd t3p {880*rfactor}
Rload3n vdd t3n {880*rfactor}
Nswitch3n_0 t3n g3n_0 tail3 vss nmos_lvt nfin=96 l=20n $ keeps the tail above 0.25 V at ss
Nswitch3p_0 t3p g3p_0 tail3 vss nmos_lvt nfin=96 l=20n
Nswitch3n_1 t3n g3n_1 tail3 vss nmos_lvt nfin=96 l=20n
Nswitch3p_1 t3p g3p_1 tail3 vss nmos_lvt nfin=96 l=20n
Nswitch3n_2 t3n g3n_2 tail3 vss nmos_lvt nfin=96 l=20n
Nswitch3p_2 t3p g3p_2 tail3 vss nmos_lvt nfin=96 l=20n
Nswitch3n_3 t3n g3n_3 tail3 vss nmos_lvt nfin=96 l=20n
Nswitch3p_3 t3p g3p_3 tail3 vss nmos_lvt nfin=96 l=20n
Ntail3_top tail3 nbias tail3_mid vss nmos_lvt nfin=40 l=20n $ 0.5 mA, 10 bias units
Ntail3_bot tail3_mid nbias vss vss nmos_lvt nfin=40 l=20n

* wire loads
Cw_qb0 qb0 vss {0.15f*wire*cfactor}
Cw_qb1 qb1 vss {0.15f*wire*cfactor}
Cw_qb2 qb2 vss {0.15f*wire*cfactor}
Cw_qb3 qb3 vss {0.15f*wire*cfactor}
Cw_word_msb0_m word_msb0_m vss {0.15f*wire*cfactor}
Cw_word_msb0_mb word_msb0_mb vss {0.15f*wire*cfactor}
Cw_word_msb0_mf word_msb0_mf vss {0.15f*wire*cfactor}
Cw_word_msb0_s word_msb0_s vss {0.15f*wire*cfactor}
Cw_word_msb0 word_msb0 vss {0.15f*wire*cfactor}
Cw_word_msb0_sf word_msb0_sf vss {0.15f*wire*cfactor}
Cw_word_msb1_m word_msb1_m vss {0.15f*wire*cfactor}
Cw_word_msb1_mb word_msb1_mb vss {0.15f*wire*cfactor}
Cw_word_msb1_mf word_msb1_mf vss {0.15f*wire*cfactor}
Cw_word_msb1_s word_msb1_s vss {0.15f*wire*cfactor}
Cw_word_msb1 word_msb1 vss {0.15f*wire*cfactor}
Cw_word_msb1_sf word_msb1_sf vss {0.15f*wire*cfactor}
Cw_word_msb2_m word_msb2_m vss {0.15f*wire*cfactor}
Cw_word_msb2_mb word_msb2_mb vss {0.15f*wire*cfactor}
Cw_word_msb2_mf word_msb2_mf vss {0.15f*wire*cfactor}
Cw_word_msb2_s word_msb2_s vss {0.15f*wire*cfactor}
Cw_word_msb2 word_msb2 vss {0.15f*wire*cfactor}
Cw_word_msb2_sf word_msb2_sf vss {0.15f*wire*cfactor}
Cw_word_msb3_m word_msb3_m vss {0.15f*wire*cfactor}
Cw_word_msb3_mb word_msb3_mb vss {0.15f*wire*cfactor}
Cw_word_msb3_mf word_msb3_mf vss {0.15f*wire*cfactor}
Cw_word_msb3_s word_msb3_s vss {0.15f*wire*cfactor}
Cw_word_msb3 word_msb3 vss {0.15f*wire*cfactor}
Cw_word_msb3_sf word_msb3_sf vss {0.15f*wire*cfactor}
Cw_word_lsb0_m word_lsb0_m vss {0.15f*wire*cfactor}
Cw_word_lsb0_mb word_lsb0_mb vss {0.15f*wire*cfactor}
Cw_word_lsb0_mf word_lsb0_mf vss {0.15f*wire*cfactor}
Cw_word_lsb0_s word_lsb0_s vss {0.15f*wire*cfactor}
Cw_word_lsb0 word_lsb0 vss {0.15f*wire*cfactor}
Cw_word_lsb0_sf word_lsb0_sf vss {0.15f*wire*cfactor}
Cw_word_lsb1_m word_lsb1_m vss {0.15f*wire*cfactor}
Cw_word_lsb1_mb word_lsb1_mb vss {0.15f*wire*cfactor}
Cw_word_lsb1_mf word_lsb1_mf vss {0.15f*wire*cfactor}
Cw_word_lsb1_s word_lsb1_s vss {0.15f*wire*cfactor}
Cw_word_lsb1 word_lsb1 vss {0.15f*wire*cfactor}
Cw_word_lsb1_sf word_lsb1_sf vss {0.15f*wire*cfactor}
Cw_word_lsb2_m word_lsb2_m vss {0.15f*wire*cfactor}
Cw_word_lsb2_mb word_lsb2_mb vss {0.15f*wire*cfactor}
Cw_word_lsb2_mf word_lsb2_mf vss {0.15f*wire*cfactor}
Cw_word_lsb2_s word_lsb2_s vss {0.15f*wire*cfactor}
Cw_word_lsb2 word_lsb2 vss {0.15f*wire*cfactor}
Cw_word_lsb2_sf word_lsb2_sf vss {0.15f*wire*cfactor}
Cw_word_lsb3_m word_lsb3_m vss {0.15f*wire*cfactor}
Cw_word_lsb3_mb word_lsb3_mb vss {0.15f*wire*cfactor}
Cw_word_lsb3_mf word_lsb3_mf vss {0.15f*wire*cfactor}
Cw_word_lsb3_s word_lsb3_s vss {0.15f*wire*cfactor}
Cw_word_lsb3 word_lsb3 vss {0.15f*wire*cfactor}
Cw_word_lsb3_sf word_lsb3_sf vss {0.15f*wire*cfactor}
Cw_slot_msb1_m slot_msb1_m vss {0.15f*wire*cfactor}
Cw_slot_msb1_mb slot_msb1_mb vss {0.15f*wire*cfactor}
Cw_slot_msb1_mf slot_msb1_mf vss {0.15f*wire*cfactor}
Cw_slot_msb1_s slot_msb1_s vss {0.15f*wire*cfactor}
Cw_slot_msb1 slot_msb1 vss {0.15f*wire*cfactor}
Cw_slot_msb1_sf slot_msb1_sf vss {0.15f*wire*cfactor}
Cw_slot_lsb1_m slot_lsb1_m vss {0.15f*wire*cfactor}
Cw_slot_lsb1_mb slot_lsb1_mb vss {0.15f*wire*cfactor}
Cw_slot_lsb1_mf slot_lsb1_mf vss {0.15f*wire*cfactor}
Cw_slot_lsb1_s slot_lsb1_s vss {0.15f*wire*cfactor}
Cw_slot_lsb1 slot_lsb1 vss {0.15f*wire*cfactor}
Cw_slot_lsb1_sf slot_lsb1_sf vss {0.15f*wire*cfactor}
Cw_slot_msb2_m slot_msb2_m vss {0.15f*wire*cfactor}
Cw_slot_msb2_mb slot_msb2_mb vss {0.15f*wire*cfactor}
Cw_slot_msb2_mf slot_msb2_mf vss {0.15f*wire*cfactor}
Cw_slot_msb2_s slot_msb2_s vss {0.15f*wire*cfactor}
Cw_slot_msb2 slot_msb2 vss {0.15f*wire*cfactor}
Cw_slot_msb2_sf slot_msb2_sf vss {0.15f*wire*cfactor}
Cw_slot_lsb2_m slot_lsb2_m vss {0.15f*wire*cfactor}
Cw_slot_lsb2_mb slot_lsb2_mb vss {0.15f*wire*cfactor}
Cw_slot_lsb2_mf slot_lsb2_mf vss {0.15f*wire*cfactor}
Cw_slot_lsb2_s slot_lsb2_s vss {0.15f*wire*cfactor}
Cw_slot_lsb2 slot_lsb2 vss {0.15f*wire*cfactor}
Cw_slot_lsb2_sf slot_lsb2_sf vss {0.15f*wire*cfactor}
Cw_slot_msb3_m slot_msb3_m vss {0.15f*wire*cfactor}
Cw_slot_msb3_mb slot_msb3_mb vss {0.15f*wire*cfactor}
Cw_slot_msb3_mf slot_msb3_mf vss {0.15f*wire*cfactor}
Cw_slot_msb3_s slot_msb3_s vss {0.15f*wire*cfactor}
Cw_slot_msb3 slot_msb3 vss {0.15f*wire*cfactor}
Cw_slot_msb3_sf slot_msb3_sf vss {0.15f*wire*cfactor}
Cw_slot_lsb3_m slot_lsb3_m vss {0.15f*wire*cfactor}
Cw_slot_lsb3_mb slot_lsb3_mb vss {0.15f*wire*cfactor}
Cw_slot_lsb3_mf slot_lsb3_mf vss {0.15f*wire*cfactor}
Cw_slot_lsb3_s slot_lsb3_s vss {0.15f*wire*cfactor}
Cw_slot_lsb3 slot_lsb3 vss {0.15f*wire*cfactor}
Cw_slot_lsb3_sf slot_lsb3_sf vss {0.15f*wire*cfactor}
Cw_dec1_0_x dec1_0_x vss {0.15f*wire*cfactor}
Cw_t1b_0 t1b_0 vss {0.15f*wire*cfactor}
Cw_t1_0 t1_0 vss {0.15f*wire*cfactor}
Cw_t2b_0 t2b_0 vss {0.15f*wire*cfactor}
Cw_t2_0 t2_0 vss {0.15f*wire*cfactor}
Cw_lsbb_0 lsbb_0 vss {0.15f*wire*cfactor}
Cw_t3b_0 t3b_0 vss {0.15f*wire*cfactor}
Cw_dec3b_0_x dec3b_0_x vss {0.15f*wire*cfactor}
Cw_t3_0 t3_0 vss {0.15f*wire*cfactor}
Cw_dec1_1_x dec1_1_x vss {0.15f*wire*cfactor}
Cw_t1b_1 t1b_1 vss {0.15f*wire*cfactor}
Cw_t1_1 t1_1 vss {0.15f*wire*cfactor}
Cw_t2b_1 t2b_1 vss {0.15f*wire*cfactor}
Cw_t2_1 t2_1 vss {0.15f*wire*cfactor}
Cw_lsbb_1 lsbb_1 vss {0.15f*wire*cfactor}
Cw_t3b_1 t3b_1 vss {0.15f*wire*cfactor}
Cw_dec3b_1_x dec3b_1_x vss {0.15f*wire*cfactor}
Cw_t3_1 t3_1 vss {0.15f*wire*cfactor}
Cw_dec1_2_x dec1_2_x vss {0.15f*wire*cfactor}
Cw_t1b_2 t1b_2 vss {0.15f*wire*cfactor}
Cw_t1_2 t1_2 vss {0.15f*wire*cfactor}
Cw_t2b_2 t2b_2 vss {0.15f*wire*cfactor}
Cw_t2_2 t2_2 vss {0.15f*wire*cfactor}
Cw_lsbb_2 lsbb_2 vss {0.15f*wire*cfactor}
Cw_t3b_2 t3b_2 vss {0.15f*wire*cfactor}
Cw_dec3b_2_x dec3b_2_x vss {0.15f*wire*cfactor}
Cw_t3_2 t3_2 vss {0.15f*wire*cfactor}
Cw_dec1_3_x dec1_3_x vss {0.15f*wire*cfactor}
Cw_t1b_3 t1b_3 vss {0.15f*wire*cfactor}
Cw_t1_3 t1_3 vss {0.15f*wire*cfactor}
Cw_t2b_3 t2b_3 vss {0.15f*wire*cfactor}
Cw_t2_3 t2_3 vss {0.15f*wire*cfactor}
Cw_lsbb_3 lsbb_3 vss {0.15f*wire*cfactor}
Cw_t3b_3 t3b_3 vss {0.15f*wire*cfactor}
Cw_dec3b_3_x dec3b_3_x vss {0.15f*wire*cfactor}
Cw_t3_3 t3_3 vss {0.15f*wire*cfactor}
Cw_pulseb0 pulseb0 vss {0.15f*wire*cfactor}
Cw_pulse0_x pulse0_x vss {0.15f*wire*cfactor}
Cw_pulseb1 pulseb1 vss {0.15f*wire*cfactor}
Cw_pulse1_x pulse1_x vss {0.15f*wire*cfactor}
Cw_pulseb2 pulseb2 vss {0.15f*wire*cfactor}
Cw_pulse2_x pulse2_x vss {0.15f*wire*cfactor}
Cw_pulseb3 pulseb3 vss {0.15f*wire*cfactor}
Cw_pulse3_x pulse3_x vss {0.15f*wire*cfactor}
Cw_gate1n_0_x gate1n_0_x vss {0.15f*wire*cfactor}
Cw_g1n_0 g1n_0 vss {0.15f*wire*cfactor}
Cw_gate1p_0_x gate1p_0_x vss {0.15f*wire*cfactor}
Cw_g1p_0 g1p_0 vss {0.15f*wire*cfactor}
Cw_gate1n_1_x gate1n_1_x vss {0.15f*wire*cfactor}
Cw_g1n_1 g1n_1 vss {0.15f*wire*cfactor}
Cw_gate1p_1_x gate1p_1_x vss {0.15f*wire*cfactor}
Cw_g1p_1 g1p_1 vss {0.15f*wire*cfactor}
Cw_gate1n_2_x gate1n_2_x vss {0.15f*wire*cfactor}
Cw_g1n_2 g1n_2 vss {0.15f*wire*cfactor}
Cw_gate1p_2_x gate1p_2_x vss {0.15f*wire*cfactor}
Cw_g1p_2 g1p_2 vss {0.15f*wire*cfactor}
Cw_gate1n_3_x gate1n_3_x vss {0.15f*wire*cfactor}
Cw_g1n_3 g1n_3 vss {0.15f*wire*cfactor}
Cw_gate1p_3_x gate1p_3_x vss {0.15f*wire*cfactor}
Cw_g1p_3 g1p_3 vss {0.15f*wire*cfactor}
Cw_gate2n_0_x gate2n_0_x vss {0.15f*wire*cfactor}
Cw_g2n_0 g2n_0 vss {0.15f*wire*cfactor}
Cw_gate2p_0_x gate2p_0_x vss {0.15f*wire*cfactor}
Cw_g2p_0 g2p_0 vss {0.15f*wire*cfactor}
Cw_gate2n_1_x gate2n_1_x vss {0.15f*wire*cfactor}
Cw_g2n_1 g2n_1 vss {0.15f*wire*cfactor}
Cw_gate2p_1_x gate2p_1_x vss {0.15f*wire*cfactor}
Cw_g2p_1 g2p_1 vss {0.15f*wire*cfactor}
Cw_gate2n_2_x gate2n_2_x vss {0.15f*wire*cfactor}
Cw_g2n_2 g2n_2 vss {0.15f*wire*cfactor}
Cw_gate2p_2_x gate2p_2_x vss {0.15f*wire*cfactor}
Cw_g2p_2 g2p_2 vss {0.15f*wire*cfactor}
Cw_gate2n_3_x gate2n_3_x vss {0.15f*wire*cfactor}
Cw_g2n_3 g2n_3 vss {0.15f*wire*cfactor}
Cw_gate2p_3_x gate2p_3_x vss {0.15f*wire*cfactor}
Cw_g2p_3 g2p_3 vss {0.15f*wire*cfactor}
Cw_gate3n_0_x gate3n_0_x vss {0.15f*wire*cfactor}
Cw_g3n_0 g3n_0 vss {0.15f*wire*cfactor}
Cw_gate3p_0_x gate3p_0_x vss {0.15f*wire*cfactor}
Cw_g3p_0 g3p_0 vss {0.15f*wire*cfactor}
Cw_gate3n_1_x gate3n_1_x vss {0.15f*wire*cfactor}
Cw_g3n_1 g3n_1 vss {0.15f*wire*cfactor}
Cw_gate3p_1_x gate3p_1_x vss {0.15f*wire*cfactor}
Cw_g3p_1 g3p_1 vss {0.15f*wire*cfactor}
Cw_gate3n_2_x gate3n_2_x vss {0.15f*wire*cfactor}
Cw_g3n_2 g3n_2 vss {0.15f*wire*cfactor}
Cw_gate3p_2_x gate3p_2_x vss {0.15f*wire*cfactor}
Cw_g3p_2 g3p_2 vss {0.15f*wire*cfactor}
Cw_gate3n_3_x gate3n_3_x vss {0.15f*wire*cfactor}
Cw_g3n_3 g3n_3 vss {0.15f*wire*cfactor}
Cw_gate3p_3_x gate3p_3_x vss {0.15f*wire*cfactor}
Cw_g3p_3 g3p_3 vss {0.15f*wire*cfactor}
Cw_t1p t1p vss {0.15f*wire*cfactor}
Cw_t1n t1n vss {0.15f*wire*cfactor}
Cw_tail1 tail1 vss {0.15f*wire*cfactor}
Cw_tail1_mid tail1_mid vss {0.15f*wire*cfactor}
Cw_t2p t2p vss {0.15f*wire*cfactor}
Cw_t2n t2n vss {0.15f*wire*cfactor}
Cw_tail2 tail2 vss {0.15f*wire*cfactor}
Cw_tail2_mid tail2_mid vss {0.15f*wire*cfactor}
Cw_t3p t3p vss {0.15f*wire*cfactor}
Cw_t3n t3n vss {0.15f*wire*cfactor}
Cw_tail3 tail3 vss {0.15f*wire*cfactor}
Cw_tail3_mid tail3_mid vss {0.15f*wire*cfactor}
.ends tx_mux4
