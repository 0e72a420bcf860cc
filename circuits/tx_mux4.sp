* TX quarter-rate 4:1 mux
.subckt tx_mux4 vdd vss msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 q0 q1 q2 q3 nbias t1p t1n t2p t2n t3p t3n

* make the slot pulses, active low, slot k while qk and q(k-1) are high
* The pull-down is made stronger than the pull-up so that the next slot opens before the last one closes.
Npulse0_na pulseb0 q0 pulse0_x vss nmos_lvt nfin=16 l=20n $ fast turn-on
Npulse0_nb pulse0_x q3 vss vss nmos_lvt nfin=16 l=20n
Npulse0_pa pulseb0 q0 vdd vdd pmos_lvt nfin=6 l=20n $ weak, for the overlap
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

* take the latch clocks from the slot pulses
* Every pulse line carries the same 4 fins of inverter here, to keep the four slots matched.
Nopen0_n open0 pulseb0 vss vss nmos_lvt nfin=2 l=20n $ adds 3 % to the pulse line
Nopen0_p open0 pulseb0 vdd vdd pmos_lvt nfin=2 l=20n
Nclose0_n close0 open0 vss vss nmos_lvt nfin=2 l=20n $ sized for slot 2, which clocks 8 latches
Nclose0_p close0 open0 vdd vdd pmos_lvt nfin=2 l=20n
Nopen1_n open1 pulseb1 vss vss nmos_lvt nfin=2 l=20n
Nopen1_p open1 pulseb1 vdd vdd pmos_lvt nfin=2 l=20n
Nclose1_n close1 open1 vss vss nmos_lvt nfin=2 l=20n
Nclose1_p close1 open1 vdd vdd pmos_lvt nfin=2 l=20n
Nopen2_n open2 pulseb2 vss vss nmos_lvt nfin=2 l=20n
Nopen2_p open2 pulseb2 vdd vdd pmos_lvt nfin=2 l=20n
Nclose2_n close2 open2 vss vss nmos_lvt nfin=2 l=20n
Nclose2_p close2 open2 vdd vdd pmos_lvt nfin=2 l=20n
Nopen3_n open3 pulseb3 vss vss nmos_lvt nfin=2 l=20n
Nopen3_p open3 pulseb3 vdd vdd pmos_lvt nfin=2 l=20n
Nclose3_n close3 open3 vss vss nmos_lvt nfin=2 l=20n
Nclose3_p close3 open3 vdd vdd pmos_lvt nfin=2 l=20n

* retime the bits in pulse latches
* Every bit is caught by a latch open in slot 2, which closes 125 ps before q0 rises and the logic
* launches the next word. Slots 1, 2 and 3 go on through latches open in slots 3, 0 and 1, so the bits of
* each slot change 250 ps before its window opens and hold 125 ps after it closes.
* The latches keep their state through a gated inverter and a transmission gate, not a clocked
* inverter, because the stack node of a clocked inverter floats at DC. The 1 Gohm on each storage
* node picks one state of the holding loop, without which the operating point fails at -40 C.
Nmsb0a_tn msb0 open2 msb0a_x vss nmos_lvt nfin=1 l=20n $ minimum, every latch has 125 ps of hold
Nmsb0a_tp msb0 close2 msb0a_x vdd pmos_lvt nfin=1 l=20n
Nmsb0a_i_n msb0a_out msb0a_x vss vss nmos_lvt nfin=2 l=20n $ drives t2 into the 16-fin gates
Nmsb0a_i_p msb0a_out msb0a_x vdd vdd pmos_lvt nfin=2 l=20n
Nmsb0a_f_n msb0a_back msb0a_out vss vss nmos_lvt nfin=2 l=20n
Nmsb0a_f_p msb0a_back msb0a_out vdd vdd pmos_lvt nfin=2 l=20n
Nmsb0a_kn msb0a_back close2 msb0a_x vss nmos_lvt nfin=1 l=20n
Nmsb0a_kp msb0a_back open2 msb0a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb0a msb0a_x vss {1g*rfactor}
Nlsb0a_tn lsb0 open2 lsb0a_x vss nmos_lvt nfin=1 l=20n
Nlsb0a_tp lsb0 close2 lsb0a_x vdd pmos_lvt nfin=1 l=20n
Nlsb0a_i_n lsb0a_out lsb0a_x vss vss nmos_lvt nfin=1 l=20n
Nlsb0a_i_p lsb0a_out lsb0a_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb0a_f_n lsb0a_back lsb0a_out vss vss nmos_lvt nfin=1 l=20n
Nlsb0a_f_p lsb0a_back lsb0a_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb0a_kn lsb0a_back close2 lsb0a_x vss nmos_lvt nfin=1 l=20n
Nlsb0a_kp lsb0a_back open2 lsb0a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb0a lsb0a_x vss {1g*rfactor}
Nmsb1a_tn msb1 open2 msb1a_x vss nmos_lvt nfin=1 l=20n
Nmsb1a_tp msb1 close2 msb1a_x vdd pmos_lvt nfin=1 l=20n
Nmsb1a_i_n msb1a_out msb1a_x vss vss nmos_lvt nfin=1 l=20n
Nmsb1a_i_p msb1a_out msb1a_x vdd vdd pmos_lvt nfin=1 l=20n
Nmsb1a_f_n msb1a_back msb1a_out vss vss nmos_lvt nfin=1 l=20n
Nmsb1a_f_p msb1a_back msb1a_out vdd vdd pmos_lvt nfin=1 l=20n
Nmsb1a_kn msb1a_back close2 msb1a_x vss nmos_lvt nfin=1 l=20n
Nmsb1a_kp msb1a_back open2 msb1a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb1a msb1a_x vss {1g*rfactor}
Nmsb1b_tn msb1a_out open3 msb1b_x vss nmos_lvt nfin=1 l=20n
Nmsb1b_tp msb1a_out close3 msb1b_x vdd pmos_lvt nfin=1 l=20n
Nmsb1b_i_n msb1b_out msb1b_x vss vss nmos_lvt nfin=2 l=20n
Nmsb1b_i_p msb1b_out msb1b_x vdd vdd pmos_lvt nfin=2 l=20n
Nmsb1b_f_n msb1b_back msb1b_out vss vss nmos_lvt nfin=2 l=20n
Nmsb1b_f_p msb1b_back msb1b_out vdd vdd pmos_lvt nfin=2 l=20n
Nmsb1b_kn msb1b_back close3 msb1b_x vss nmos_lvt nfin=1 l=20n
Nmsb1b_kp msb1b_back open3 msb1b_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb1b msb1b_x vss {1g*rfactor}
Nlsb1a_tn lsb1 open2 lsb1a_x vss nmos_lvt nfin=1 l=20n
Nlsb1a_tp lsb1 close2 lsb1a_x vdd pmos_lvt nfin=1 l=20n
Nlsb1a_i_n lsb1a_out lsb1a_x vss vss nmos_lvt nfin=1 l=20n
Nlsb1a_i_p lsb1a_out lsb1a_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb1a_f_n lsb1a_back lsb1a_out vss vss nmos_lvt nfin=1 l=20n
Nlsb1a_f_p lsb1a_back lsb1a_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb1a_kn lsb1a_back close2 lsb1a_x vss nmos_lvt nfin=1 l=20n
Nlsb1a_kp lsb1a_back open2 lsb1a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb1a lsb1a_x vss {1g*rfactor}
Nlsb1b_tn lsb1a_out open3 lsb1b_x vss nmos_lvt nfin=1 l=20n
Nlsb1b_tp lsb1a_out close3 lsb1b_x vdd pmos_lvt nfin=1 l=20n
Nlsb1b_i_n lsb1b_out lsb1b_x vss vss nmos_lvt nfin=1 l=20n
Nlsb1b_i_p lsb1b_out lsb1b_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb1b_f_n lsb1b_back lsb1b_out vss vss nmos_lvt nfin=1 l=20n
Nlsb1b_f_p lsb1b_back lsb1b_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb1b_kn lsb1b_back close3 lsb1b_x vss nmos_lvt nfin=1 l=20n
Nlsb1b_kp lsb1b_back open3 lsb1b_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb1b lsb1b_x vss {1g*rfactor}
Nmsb2a_tn msb2 open2 msb2a_x vss nmos_lvt nfin=1 l=20n
Nmsb2a_tp msb2 close2 msb2a_x vdd pmos_lvt nfin=1 l=20n
Nmsb2a_i_n msb2a_out msb2a_x vss vss nmos_lvt nfin=1 l=20n
Nmsb2a_i_p msb2a_out msb2a_x vdd vdd pmos_lvt nfin=1 l=20n
Nmsb2a_f_n msb2a_back msb2a_out vss vss nmos_lvt nfin=1 l=20n
Nmsb2a_f_p msb2a_back msb2a_out vdd vdd pmos_lvt nfin=1 l=20n
Nmsb2a_kn msb2a_back close2 msb2a_x vss nmos_lvt nfin=1 l=20n
Nmsb2a_kp msb2a_back open2 msb2a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb2a msb2a_x vss {1g*rfactor}
Nmsb2b_tn msb2a_out open0 msb2b_x vss nmos_lvt nfin=1 l=20n
Nmsb2b_tp msb2a_out close0 msb2b_x vdd pmos_lvt nfin=1 l=20n
Nmsb2b_i_n msb2b_out msb2b_x vss vss nmos_lvt nfin=2 l=20n
Nmsb2b_i_p msb2b_out msb2b_x vdd vdd pmos_lvt nfin=2 l=20n
Nmsb2b_f_n msb2b_back msb2b_out vss vss nmos_lvt nfin=2 l=20n
Nmsb2b_f_p msb2b_back msb2b_out vdd vdd pmos_lvt nfin=2 l=20n
Nmsb2b_kn msb2b_back close0 msb2b_x vss nmos_lvt nfin=1 l=20n
Nmsb2b_kp msb2b_back open0 msb2b_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb2b msb2b_x vss {1g*rfactor}
Nlsb2a_tn lsb2 open2 lsb2a_x vss nmos_lvt nfin=1 l=20n
Nlsb2a_tp lsb2 close2 lsb2a_x vdd pmos_lvt nfin=1 l=20n
Nlsb2a_i_n lsb2a_out lsb2a_x vss vss nmos_lvt nfin=1 l=20n
Nlsb2a_i_p lsb2a_out lsb2a_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb2a_f_n lsb2a_back lsb2a_out vss vss nmos_lvt nfin=1 l=20n
Nlsb2a_f_p lsb2a_back lsb2a_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb2a_kn lsb2a_back close2 lsb2a_x vss nmos_lvt nfin=1 l=20n
Nlsb2a_kp lsb2a_back open2 lsb2a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb2a lsb2a_x vss {1g*rfactor}
Nlsb2b_tn lsb2a_out open0 lsb2b_x vss nmos_lvt nfin=1 l=20n
Nlsb2b_tp lsb2a_out close0 lsb2b_x vdd pmos_lvt nfin=1 l=20n
Nlsb2b_i_n lsb2b_out lsb2b_x vss vss nmos_lvt nfin=1 l=20n
Nlsb2b_i_p lsb2b_out lsb2b_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb2b_f_n lsb2b_back lsb2b_out vss vss nmos_lvt nfin=1 l=20n
Nlsb2b_f_p lsb2b_back lsb2b_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb2b_kn lsb2b_back close0 lsb2b_x vss nmos_lvt nfin=1 l=20n
Nlsb2b_kp lsb2b_back open0 lsb2b_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb2b lsb2b_x vss {1g*rfactor}
Nmsb3a_tn msb3 open2 msb3a_x vss nmos_lvt nfin=1 l=20n
Nmsb3a_tp msb3 close2 msb3a_x vdd pmos_lvt nfin=1 l=20n
Nmsb3a_i_n msb3a_out msb3a_x vss vss nmos_lvt nfin=1 l=20n
Nmsb3a_i_p msb3a_out msb3a_x vdd vdd pmos_lvt nfin=1 l=20n
Nmsb3a_f_n msb3a_back msb3a_out vss vss nmos_lvt nfin=1 l=20n
Nmsb3a_f_p msb3a_back msb3a_out vdd vdd pmos_lvt nfin=1 l=20n
Nmsb3a_kn msb3a_back close2 msb3a_x vss nmos_lvt nfin=1 l=20n
Nmsb3a_kp msb3a_back open2 msb3a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb3a msb3a_x vss {1g*rfactor}
Nmsb3b_tn msb3a_out open3 msb3b_x vss nmos_lvt nfin=1 l=20n
Nmsb3b_tp msb3a_out close3 msb3b_x vdd pmos_lvt nfin=1 l=20n
Nmsb3b_i_n msb3b_out msb3b_x vss vss nmos_lvt nfin=1 l=20n
Nmsb3b_i_p msb3b_out msb3b_x vdd vdd pmos_lvt nfin=1 l=20n
Nmsb3b_f_n msb3b_back msb3b_out vss vss nmos_lvt nfin=1 l=20n
Nmsb3b_f_p msb3b_back msb3b_out vdd vdd pmos_lvt nfin=1 l=20n
Nmsb3b_kn msb3b_back close3 msb3b_x vss nmos_lvt nfin=1 l=20n
Nmsb3b_kp msb3b_back open3 msb3b_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb3b msb3b_x vss {1g*rfactor}
Nmsb3c_tn msb3b_out open1 msb3c_x vss nmos_lvt nfin=1 l=20n
Nmsb3c_tp msb3b_out close1 msb3c_x vdd pmos_lvt nfin=1 l=20n
Nmsb3c_i_n msb3c_out msb3c_x vss vss nmos_lvt nfin=2 l=20n
Nmsb3c_i_p msb3c_out msb3c_x vdd vdd pmos_lvt nfin=2 l=20n
Nmsb3c_f_n msb3c_back msb3c_out vss vss nmos_lvt nfin=2 l=20n
Nmsb3c_f_p msb3c_back msb3c_out vdd vdd pmos_lvt nfin=2 l=20n
Nmsb3c_kn msb3c_back close1 msb3c_x vss nmos_lvt nfin=1 l=20n
Nmsb3c_kp msb3c_back open1 msb3c_x vdd pmos_lvt nfin=1 l=20n
Rkeep_msb3c msb3c_x vss {1g*rfactor}
Nlsb3a_tn lsb3 open2 lsb3a_x vss nmos_lvt nfin=1 l=20n
Nlsb3a_tp lsb3 close2 lsb3a_x vdd pmos_lvt nfin=1 l=20n
Nlsb3a_i_n lsb3a_out lsb3a_x vss vss nmos_lvt nfin=1 l=20n
Nlsb3a_i_p lsb3a_out lsb3a_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb3a_f_n lsb3a_back lsb3a_out vss vss nmos_lvt nfin=1 l=20n
Nlsb3a_f_p lsb3a_back lsb3a_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb3a_kn lsb3a_back close2 lsb3a_x vss nmos_lvt nfin=1 l=20n
Nlsb3a_kp lsb3a_back open2 lsb3a_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb3a lsb3a_x vss {1g*rfactor}
Nlsb3b_tn lsb3a_out open3 lsb3b_x vss nmos_lvt nfin=1 l=20n
Nlsb3b_tp lsb3a_out close3 lsb3b_x vdd pmos_lvt nfin=1 l=20n
Nlsb3b_i_n lsb3b_out lsb3b_x vss vss nmos_lvt nfin=1 l=20n
Nlsb3b_i_p lsb3b_out lsb3b_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb3b_f_n lsb3b_back lsb3b_out vss vss nmos_lvt nfin=1 l=20n
Nlsb3b_f_p lsb3b_back lsb3b_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb3b_kn lsb3b_back close3 lsb3b_x vss nmos_lvt nfin=1 l=20n
Nlsb3b_kp lsb3b_back open3 lsb3b_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb3b lsb3b_x vss {1g*rfactor}
Nlsb3c_tn lsb3b_out open1 lsb3c_x vss nmos_lvt nfin=1 l=20n
Nlsb3c_tp lsb3b_out close1 lsb3c_x vdd pmos_lvt nfin=1 l=20n
Nlsb3c_i_n lsb3c_out lsb3c_x vss vss nmos_lvt nfin=1 l=20n
Nlsb3c_i_p lsb3c_out lsb3c_x vdd vdd pmos_lvt nfin=1 l=20n
Nlsb3c_f_n lsb3c_back lsb3c_out vss vss nmos_lvt nfin=1 l=20n
Nlsb3c_f_p lsb3c_back lsb3c_out vdd vdd pmos_lvt nfin=1 l=20n
Nlsb3c_kn lsb3c_back close1 lsb3c_x vss nmos_lvt nfin=1 l=20n
Nlsb3c_kp lsb3c_back open1 lsb3c_x vdd pmos_lvt nfin=1 l=20n
Rkeep_lsb3c lsb3c_x vss {1g*rfactor}

* decode Gray to thermometer, off the timing path
* The msb is t2 itself, so t2 and its complement are taken from the last latch of the msb.
Ndec1_0_pa dec1_0_x msb0a_back vdd vdd pmos_lvt nfin=4 l=20n $ t1b = nor(msb, lsb)
Ndec1_0_pb t1b_0 lsb0a_back dec1_0_x vdd pmos_lvt nfin=4 l=20n
Ndec1_0_na t1b_0 msb0a_back vss vss nmos_lvt nfin=2 l=20n
Ndec1_0_nb t1b_0 lsb0a_back vss vss nmos_lvt nfin=2 l=20n
Ndec1b_0_n t1_0 t1b_0 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_0_p t1_0 t1b_0 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_0_na t3b_0 msb0a_back dec3b_0_x vss nmos_lvt nfin=4 l=20n $ t3b = nand(msb, not lsb)
Ndec3b_0_nb dec3b_0_x lsb0a_out vss vss nmos_lvt nfin=4 l=20n
Ndec3b_0_pa t3b_0 msb0a_back vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_0_pb t3b_0 lsb0a_out vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_0_n t3_0 t3b_0 vss vss nmos_lvt nfin=2 l=20n
Ndec3_0_p t3_0 t3b_0 vdd vdd pmos_lvt nfin=2 l=20n
Ndec1_1_pa dec1_1_x msb1b_out vdd vdd pmos_lvt nfin=4 l=20n
Ndec1_1_pb t1b_1 lsb1b_out dec1_1_x vdd pmos_lvt nfin=4 l=20n
Ndec1_1_na t1b_1 msb1b_out vss vss nmos_lvt nfin=2 l=20n
Ndec1_1_nb t1b_1 lsb1b_out vss vss nmos_lvt nfin=2 l=20n
Ndec1b_1_n t1_1 t1b_1 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_1_p t1_1 t1b_1 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_1_na t3b_1 msb1b_out dec3b_1_x vss nmos_lvt nfin=4 l=20n
Ndec3b_1_nb dec3b_1_x lsb1b_back vss vss nmos_lvt nfin=4 l=20n
Ndec3b_1_pa t3b_1 msb1b_out vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_1_pb t3b_1 lsb1b_back vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_1_n t3_1 t3b_1 vss vss nmos_lvt nfin=2 l=20n
Ndec3_1_p t3_1 t3b_1 vdd vdd pmos_lvt nfin=2 l=20n
Ndec1_2_pa dec1_2_x msb2b_out vdd vdd pmos_lvt nfin=4 l=20n
Ndec1_2_pb t1b_2 lsb2b_out dec1_2_x vdd pmos_lvt nfin=4 l=20n
Ndec1_2_na t1b_2 msb2b_out vss vss nmos_lvt nfin=2 l=20n
Ndec1_2_nb t1b_2 lsb2b_out vss vss nmos_lvt nfin=2 l=20n
Ndec1b_2_n t1_2 t1b_2 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_2_p t1_2 t1b_2 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_2_na t3b_2 msb2b_out dec3b_2_x vss nmos_lvt nfin=4 l=20n
Ndec3b_2_nb dec3b_2_x lsb2b_back vss vss nmos_lvt nfin=4 l=20n
Ndec3b_2_pa t3b_2 msb2b_out vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_2_pb t3b_2 lsb2b_back vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_2_n t3_2 t3b_2 vss vss nmos_lvt nfin=2 l=20n
Ndec3_2_p t3_2 t3b_2 vdd vdd pmos_lvt nfin=2 l=20n
Ndec1_3_pa dec1_3_x msb3c_back vdd vdd pmos_lvt nfin=4 l=20n
Ndec1_3_pb t1b_3 lsb3c_back dec1_3_x vdd pmos_lvt nfin=4 l=20n
Ndec1_3_na t1b_3 msb3c_back vss vss nmos_lvt nfin=2 l=20n
Ndec1_3_nb t1b_3 lsb3c_back vss vss nmos_lvt nfin=2 l=20n
Ndec1b_3_n t1_3 t1b_3 vss vss nmos_lvt nfin=2 l=20n
Ndec1b_3_p t1_3 t1b_3 vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_3_na t3b_3 msb3c_back dec3b_3_x vss nmos_lvt nfin=4 l=20n
Ndec3b_3_nb dec3b_3_x lsb3c_out vss vss nmos_lvt nfin=4 l=20n
Ndec3b_3_pa t3b_3 msb3c_back vdd vdd pmos_lvt nfin=2 l=20n
Ndec3b_3_pb t3b_3 lsb3c_out vdd vdd pmos_lvt nfin=2 l=20n
Ndec3_3_n t3_3 t3b_3 vss vss nmos_lvt nfin=2 l=20n
Ndec3_3_p t3_3 t3b_3 vdd vdd pmos_lvt nfin=2 l=20n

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
Ngate2n_0_pa gate2n_0_x msb0a_out vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_0_pb g2n_0 pulseb0 gate2n_0_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_0_na g2n_0 msb0a_out vss vss nmos_lvt nfin=4 l=20n
Ngate2n_0_nb g2n_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_0_pa gate2p_0_x msb0a_back vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_0_pb g2p_0 pulseb0 gate2p_0_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_0_na g2p_0 msb0a_back vss vss nmos_lvt nfin=4 l=20n
Ngate2p_0_nb g2p_0 pulseb0 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_1_pa gate2n_1_x msb1b_back vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_1_pb g2n_1 pulseb1 gate2n_1_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_1_na g2n_1 msb1b_back vss vss nmos_lvt nfin=4 l=20n
Ngate2n_1_nb g2n_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_1_pa gate2p_1_x msb1b_out vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_1_pb g2p_1 pulseb1 gate2p_1_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_1_na g2p_1 msb1b_out vss vss nmos_lvt nfin=4 l=20n
Ngate2p_1_nb g2p_1 pulseb1 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_2_pa gate2n_2_x msb2b_back vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_2_pb g2n_2 pulseb2 gate2n_2_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_2_na g2n_2 msb2b_back vss vss nmos_lvt nfin=4 l=20n
Ngate2n_2_nb g2n_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_2_pa gate2p_2_x msb2b_out vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_2_pb g2p_2 pulseb2 gate2p_2_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_2_na g2p_2 msb2b_out vss vss nmos_lvt nfin=4 l=20n
Ngate2p_2_nb g2p_2 pulseb2 vss vss nmos_lvt nfin=4 l=20n
Ngate2n_3_pa gate2n_3_x msb3c_out vdd vdd pmos_lvt nfin=16 l=20n
Ngate2n_3_pb g2n_3 pulseb3 gate2n_3_x vdd pmos_lvt nfin=16 l=20n
Ngate2n_3_na g2n_3 msb3c_out vss vss nmos_lvt nfin=4 l=20n
Ngate2n_3_nb g2n_3 pulseb3 vss vss nmos_lvt nfin=4 l=20n
Ngate2p_3_pa gate2p_3_x msb3c_back vdd vdd pmos_lvt nfin=16 l=20n
Ngate2p_3_pb g2p_3 pulseb3 gate2p_3_x vdd pmos_lvt nfin=16 l=20n
Ngate2p_3_na g2p_3 msb3c_back vss vss nmos_lvt nfin=4 l=20n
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
Cw_pulseb0 pulseb0 vss {0.15f*wire*cfactor}
Cw_pulse0_x pulse0_x vss {0.15f*wire*cfactor}
Cw_pulseb1 pulseb1 vss {0.15f*wire*cfactor}
Cw_pulse1_x pulse1_x vss {0.15f*wire*cfactor}
Cw_pulseb2 pulseb2 vss {0.15f*wire*cfactor}
Cw_pulse2_x pulse2_x vss {0.15f*wire*cfactor}
Cw_pulseb3 pulseb3 vss {0.15f*wire*cfactor}
Cw_pulse3_x pulse3_x vss {0.15f*wire*cfactor}
Cw_open0 open0 vss {0.15f*wire*cfactor}
Cw_close0 close0 vss {0.15f*wire*cfactor}
Cw_open1 open1 vss {0.15f*wire*cfactor}
Cw_close1 close1 vss {0.15f*wire*cfactor}
Cw_open2 open2 vss {0.15f*wire*cfactor}
Cw_close2 close2 vss {0.15f*wire*cfactor}
Cw_open3 open3 vss {0.15f*wire*cfactor}
Cw_close3 close3 vss {0.15f*wire*cfactor}
Cw_msb0a_x msb0a_x vss {0.15f*wire*cfactor}
Cw_msb0a_out msb0a_out vss {0.15f*wire*cfactor}
Cw_msb0a_back msb0a_back vss {0.15f*wire*cfactor}
Cw_lsb0a_x lsb0a_x vss {0.15f*wire*cfactor}
Cw_lsb0a_out lsb0a_out vss {0.15f*wire*cfactor}
Cw_lsb0a_back lsb0a_back vss {0.15f*wire*cfactor}
Cw_msb1a_x msb1a_x vss {0.15f*wire*cfactor}
Cw_msb1a_out msb1a_out vss {0.15f*wire*cfactor}
Cw_msb1a_back msb1a_back vss {0.15f*wire*cfactor}
Cw_msb1b_x msb1b_x vss {0.15f*wire*cfactor}
Cw_msb1b_out msb1b_out vss {0.15f*wire*cfactor}
Cw_msb1b_back msb1b_back vss {0.15f*wire*cfactor}
Cw_lsb1a_x lsb1a_x vss {0.15f*wire*cfactor}
Cw_lsb1a_out lsb1a_out vss {0.15f*wire*cfactor}
Cw_lsb1a_back lsb1a_back vss {0.15f*wire*cfactor}
Cw_lsb1b_x lsb1b_x vss {0.15f*wire*cfactor}
Cw_lsb1b_out lsb1b_out vss {0.15f*wire*cfactor}
Cw_lsb1b_back lsb1b_back vss {0.15f*wire*cfactor}
Cw_msb2a_x msb2a_x vss {0.15f*wire*cfactor}
Cw_msb2a_out msb2a_out vss {0.15f*wire*cfactor}
Cw_msb2a_back msb2a_back vss {0.15f*wire*cfactor}
Cw_msb2b_x msb2b_x vss {0.15f*wire*cfactor}
Cw_msb2b_out msb2b_out vss {0.15f*wire*cfactor}
Cw_msb2b_back msb2b_back vss {0.15f*wire*cfactor}
Cw_lsb2a_x lsb2a_x vss {0.15f*wire*cfactor}
Cw_lsb2a_out lsb2a_out vss {0.15f*wire*cfactor}
Cw_lsb2a_back lsb2a_back vss {0.15f*wire*cfactor}
Cw_lsb2b_x lsb2b_x vss {0.15f*wire*cfactor}
Cw_lsb2b_out lsb2b_out vss {0.15f*wire*cfactor}
Cw_lsb2b_back lsb2b_back vss {0.15f*wire*cfactor}
Cw_msb3a_x msb3a_x vss {0.15f*wire*cfactor}
Cw_msb3a_out msb3a_out vss {0.15f*wire*cfactor}
Cw_msb3a_back msb3a_back vss {0.15f*wire*cfactor}
Cw_msb3b_x msb3b_x vss {0.15f*wire*cfactor}
Cw_msb3b_out msb3b_out vss {0.15f*wire*cfactor}
Cw_msb3b_back msb3b_back vss {0.15f*wire*cfactor}
Cw_msb3c_x msb3c_x vss {0.15f*wire*cfactor}
Cw_msb3c_out msb3c_out vss {0.15f*wire*cfactor}
Cw_msb3c_back msb3c_back vss {0.15f*wire*cfactor}
Cw_lsb3a_x lsb3a_x vss {0.15f*wire*cfactor}
Cw_lsb3a_out lsb3a_out vss {0.15f*wire*cfactor}
Cw_lsb3a_back lsb3a_back vss {0.15f*wire*cfactor}
Cw_lsb3b_x lsb3b_x vss {0.15f*wire*cfactor}
Cw_lsb3b_out lsb3b_out vss {0.15f*wire*cfactor}
Cw_lsb3b_back lsb3b_back vss {0.15f*wire*cfactor}
Cw_lsb3c_x lsb3c_x vss {0.15f*wire*cfactor}
Cw_lsb3c_out lsb3c_out vss {0.15f*wire*cfactor}
Cw_lsb3c_back lsb3c_back vss {0.15f*wire*cfactor}
Cw_dec1_0_x dec1_0_x vss {0.15f*wire*cfactor}
Cw_t1b_0 t1b_0 vss {0.15f*wire*cfactor}
Cw_t1_0 t1_0 vss {0.15f*wire*cfactor}
Cw_dec3b_0_x dec3b_0_x vss {0.15f*wire*cfactor}
Cw_t3b_0 t3b_0 vss {0.15f*wire*cfactor}
Cw_t3_0 t3_0 vss {0.15f*wire*cfactor}
Cw_dec1_1_x dec1_1_x vss {0.15f*wire*cfactor}
Cw_t1b_1 t1b_1 vss {0.15f*wire*cfactor}
Cw_t1_1 t1_1 vss {0.15f*wire*cfactor}
Cw_dec3b_1_x dec3b_1_x vss {0.15f*wire*cfactor}
Cw_t3b_1 t3b_1 vss {0.15f*wire*cfactor}
Cw_t3_1 t3_1 vss {0.15f*wire*cfactor}
Cw_dec1_2_x dec1_2_x vss {0.15f*wire*cfactor}
Cw_t1b_2 t1b_2 vss {0.15f*wire*cfactor}
Cw_t1_2 t1_2 vss {0.15f*wire*cfactor}
Cw_dec3b_2_x dec3b_2_x vss {0.15f*wire*cfactor}
Cw_t3b_2 t3b_2 vss {0.15f*wire*cfactor}
Cw_t3_2 t3_2 vss {0.15f*wire*cfactor}
Cw_dec1_3_x dec1_3_x vss {0.15f*wire*cfactor}
Cw_t1b_3 t1b_3 vss {0.15f*wire*cfactor}
Cw_t1_3 t1_3 vss {0.15f*wire*cfactor}
Cw_dec3b_3_x dec3b_3_x vss {0.15f*wire*cfactor}
Cw_t3b_3 t3b_3 vss {0.15f*wire*cfactor}
Cw_t3_3 t3_3 vss {0.15f*wire*cfactor}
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
