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

* 4 GHz path, a copy of the data path stage by stage
* Each stage copies the mux or driver stage that it stands for and carries the same load, so the
* two paths keep the same delay over corners. The two phases behave as two adjacent slots: at every
* ck4 edge one opens its cml switch through the strong pull-down of the pulse gate and pull-up of
* the slot gate, and the other closes through the weak ones. The 10-inverter chain that this
* replaces drifted 25 ps against the data over corners.

* input inverters, as qx and q
Nbufp1_n bp1 ck4 vss vss nmos_lvt nfin=3 l=20n $ as qx
Nbufp1_p bp1 ck4 vdd vdd pmos_lvt nfin=3 l=20n
Nbufp2_n bp2 bp1 vss vss nmos_lvt nfin=12 l=20n $ as q
Nbufp2_p bp2 bp1 vdd vdd pmos_lvt nfin=12 l=20n
Nbufn1_n bn1 ck4b vss vss nmos_lvt nfin=3 l=20n
Nbufn1_p bn1 ck4b vdd vdd pmos_lvt nfin=3 l=20n
Nbufn2_n bn2 bn1 vss vss nmos_lvt nfin=12 l=20n
Nbufn2_p bn2 bn1 vdd vdd pmos_lvt nfin=12 l=20n

* rest of the q line load, three more pulse-gate inputs and the flop clock inverters
Nqloadp_n vss bp2 vss vss nmos_lvt nfin=52 l=20n $ 96 fins on the line with the pulse gate
Nqloadp_p vdd bp2 vdd vdd pmos_lvt nfin=22 l=20n
Nqloadn_n vss bn2 vss vss nmos_lvt nfin=52 l=20n
Nqloadn_p vdd bn2 vdd vdd pmos_lvt nfin=22 l=20n

* pulse gates, nand with the second input held high as q(k-1) is while slot k opens
Npulsep_na pp bp2 pulsep_x vss nmos_lvt nfin=16 l=20n $ as the mux's pulse gates
Npulsep_nb pulsep_x vdd vss vss nmos_lvt nfin=16 l=20n
Npulsep_pa pp bp2 vdd vdd pmos_lvt nfin=6 l=20n
Npulsep_pb pp vdd vdd vdd pmos_lvt nfin=6 l=20n
Npulsen_na pn bn2 pulsen_x vss nmos_lvt nfin=16 l=20n
Npulsen_nb pulsen_x vdd vss vss nmos_lvt nfin=16 l=20n
Npulsen_pa pn bn2 vdd vdd pmos_lvt nfin=6 l=20n
Npulsen_pb pn vdd vdd vdd pmos_lvt nfin=6 l=20n

* rest of the pulse line load, five more slot-gate inputs
Npulseloadp_n vss pp vss vss nmos_lvt nfin=20 l=20n $ 120 fins on the line with the slot gate
Npulseloadp_p vdd pp vdd vdd pmos_lvt nfin=80 l=20n
Npulseloadn_n vss pn vss vss nmos_lvt nfin=20 l=20n
Npulseloadn_p vdd pn vdd vdd pmos_lvt nfin=80 l=20n

* slot gates, nor with the data input held low as the active side's is
Ngatep_pa gatep_x vss vdd vdd pmos_lvt nfin=16 l=20n $ as the mux's slot gates
Ngatep_pb gp pp gatep_x vdd pmos_lvt nfin=16 l=20n
Ngatep_na gp vss vss vss nmos_lvt nfin=4 l=20n
Ngatep_nb gp pp vss vss nmos_lvt nfin=4 l=20n
Ngaten_pa gaten_x vss vdd vdd pmos_lvt nfin=16 l=20n
Ngaten_pb gn pn gaten_x vdd pmos_lvt nfin=16 l=20n
Ngaten_na gn vss vss vss nmos_lvt nfin=4 l=20n
Ngaten_nb gn pn vss vss nmos_lvt nfin=4 l=20n

* select stage, as a mux channel with its three idle slot switches
* No bias line reaches this block, so each cml tail is a resistor. The stage delays are load
* resistor times capacitance, as in the mux and driver, and hardly depend on the current.
Rselectp vdd sp {880*rfactor} $ as the mux's loads
Rselectn vdd sn {880*rfactor}
Nselectn sn gp selecttail vss nmos_lvt nfin=96 l=20n $ as one slot switch
Nselectp sp gn selecttail vss nmos_lvt nfin=96 l=20n
Nidlen sn vss selecttail vss nmos_lvt nfin=288 l=20n $ three idle slot switches
Nidlep sp vss selecttail vss nmos_lvt nfin=288 l=20n
Rselecttail selecttail vss {800*rfactor} $ sized for about 0.5 mA, as a mux channel

* predriver, as the driver's, for the two current switches' 224 fins on each output
* The load is lower and the current higher than the driver's predriver. That keeps the swing at
* ss_hot near 0.26 V and puts the clock edges within 1 ps of the data's at ss_hot.
Rprep vdd c4p {750*rfactor} $ 1.1 kohm in the driver, for 192 fins
Rpren vdd c4n {750*rfactor}
Npren c4n sp pretail vss nmos_lvt nfin=24 l=20n $ 16 in the driver
Nprep c4p sn pretail vss nmos_lvt nfin=24 l=20n
Rpretail pretail vss {400*rfactor} $ with 0.9 kohm and 940 ohm loads the ghost clock was 10 % lower at ss_hot

* wire loads
Cw_qx0 qx0 vss {0.15f*wire*cfactor}
Cw_q0 q0 vss {0.15f*wire*cfactor}
Cw_qx1 qx1 vss {0.15f*wire*cfactor}
Cw_q1 q1 vss {0.15f*wire*cfactor}
Cw_qx2 qx2 vss {0.15f*wire*cfactor}
Cw_q2 q2 vss {0.15f*wire*cfactor}
Cw_qx3 qx3 vss {0.15f*wire*cfactor}
Cw_q3 q3 vss {0.15f*wire*cfactor}
Cw_bp1 bp1 vss {0.15f*wire*cfactor}
Cw_bp2 bp2 vss {0.15f*wire*cfactor}
Cw_bn1 bn1 vss {0.15f*wire*cfactor}
Cw_bn2 bn2 vss {0.15f*wire*cfactor}
Cw_pp pp vss {0.15f*wire*cfactor}
Cw_pn pn vss {0.15f*wire*cfactor}
Cw_pulsep_x pulsep_x vss {0.15f*wire*cfactor}
Cw_pulsen_x pulsen_x vss {0.15f*wire*cfactor}
Cw_gp gp vss {0.15f*wire*cfactor}
Cw_gn gn vss {0.15f*wire*cfactor}
Cw_gatep_x gatep_x vss {0.15f*wire*cfactor}
Cw_gaten_x gaten_x vss {0.15f*wire*cfactor}
Cw_sp sp vss {0.15f*wire*cfactor}
Cw_sn sn vss {0.15f*wire*cfactor}
Cw_selecttail selecttail vss {0.15f*wire*cfactor}
Cw_pretail pretail vss {0.15f*wire*cfactor}
Cw_c4p c4p vss {0.15f*wire*cfactor}
Cw_c4n c4n vss {0.15f*wire*cfactor}
.ends tx_clock_buffer
