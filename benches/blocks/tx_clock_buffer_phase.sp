tx_clock_buffer phase testbench
.include header.spice
.param wire=1
.include ../../circuits/tx_clock_buffer.sp

* supplies
Vclock vdd_clock 0 {vdd}
Vload vdd_load 0 {vdd}

* bench clocks, ck0 rising at n*500 ps, ck4 at 62.5 ps + n*250 ps
Vck0 ck0_src 0 PULSE(0 {vdd} 490p 20p 20p 230p 500p)
Vck90 ck90_src 0 PULSE(0 {vdd} 115p 20p 20p 230p 500p)
Vck180 ck180_src 0 PULSE(0 {vdd} 240p 20p 20p 230p 500p)
Vck270 ck270_src 0 PULSE({vdd} 0 115p 20p 20p 230p 500p)
Vck4 ck4_src 0 PULSE(0 {vdd} 52.5p 20p 20p 105p 250p)
Vck4b ck4b_src 0 PULSE({vdd} 0 52.5p 20p 20p 105p 250p)
Rs_ck0 ck0_src ck0 100
Rs_ck90 ck90_src ck90 100
Rs_ck180 ck180_src ck180 100
Rs_ck270 ck270_src ck270 100
Rs_ck4 ck4_src ck4 100
Rs_ck4b ck4b_src ck4b 100

* TX bias unit for the switch tails
Iref vdd_load nbias 100u
Nbias_a1 nbias nbias bias_a 0 nmos_lvt nfin=4 l=20n
Nbias_a2 bias_a nbias 0 0 nmos_lvt nfin=4 l=20n
Nbias_b1 nbias nbias bias_b 0 nmos_lvt nfin=4 l=20n
Nbias_b2 bias_b nbias 0 0 nmos_lvt nfin=4 l=20n

Xclock vdd_clock 0 ck0 ck90 ck180 ck270 ck4 ck4b q0 q1 q2 q3 c4p c4n tx_clock_buffer

* two muxes on every q line, their pulse gates and flop clock inverter
Nmux1_a0_n mux1_a0 q0 0 0 nmos_lvt nfin=16 l=20n
Nmux1_a0_p mux1_a0 q0 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_a0 mux1_a0 0 {1f*cfactor}
Nmux1_b0_n mux1_b0 q0 0 0 nmos_lvt nfin=16 l=20n
Nmux1_b0_p mux1_b0 q0 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_b0 mux1_b0 0 {1f*cfactor}
Nmux1_c0_n mux1_c0 q0 0 0 nmos_lvt nfin=2 l=20n
Nmux1_c0_p mux1_c0 q0 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux1_c0 mux1_c0 0 {1f*cfactor}
Nmux1_a1_n mux1_a1 q1 0 0 nmos_lvt nfin=16 l=20n
Nmux1_a1_p mux1_a1 q1 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_a1 mux1_a1 0 {1f*cfactor}
Nmux1_b1_n mux1_b1 q1 0 0 nmos_lvt nfin=16 l=20n
Nmux1_b1_p mux1_b1 q1 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_b1 mux1_b1 0 {1f*cfactor}
Nmux1_c1_n mux1_c1 q1 0 0 nmos_lvt nfin=2 l=20n
Nmux1_c1_p mux1_c1 q1 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux1_c1 mux1_c1 0 {1f*cfactor}
Nmux1_a2_n mux1_a2 q2 0 0 nmos_lvt nfin=16 l=20n
Nmux1_a2_p mux1_a2 q2 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_a2 mux1_a2 0 {1f*cfactor}
Nmux1_b2_n mux1_b2 q2 0 0 nmos_lvt nfin=16 l=20n
Nmux1_b2_p mux1_b2 q2 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_b2 mux1_b2 0 {1f*cfactor}
Nmux1_c2_n mux1_c2 q2 0 0 nmos_lvt nfin=2 l=20n
Nmux1_c2_p mux1_c2 q2 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux1_c2 mux1_c2 0 {1f*cfactor}
Nmux1_a3_n mux1_a3 q3 0 0 nmos_lvt nfin=16 l=20n
Nmux1_a3_p mux1_a3 q3 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_a3 mux1_a3 0 {1f*cfactor}
Nmux1_b3_n mux1_b3 q3 0 0 nmos_lvt nfin=16 l=20n
Nmux1_b3_p mux1_b3 q3 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux1_b3 mux1_b3 0 {1f*cfactor}
Nmux1_c3_n mux1_c3 q3 0 0 nmos_lvt nfin=2 l=20n
Nmux1_c3_p mux1_c3 q3 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux1_c3 mux1_c3 0 {1f*cfactor}
Nmux2_a0_n mux2_a0 q0 0 0 nmos_lvt nfin=16 l=20n
Nmux2_a0_p mux2_a0 q0 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a0 mux2_a0 0 {1f*cfactor}
Nmux2_b0_n mux2_b0 q0 0 0 nmos_lvt nfin=16 l=20n
Nmux2_b0_p mux2_b0 q0 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_b0 mux2_b0 0 {1f*cfactor}
Nmux2_c0_n mux2_c0 q0 0 0 nmos_lvt nfin=2 l=20n
Nmux2_c0_p mux2_c0 q0 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux2_c0 mux2_c0 0 {1f*cfactor}
Nmux2_a1_n mux2_a1 q1 0 0 nmos_lvt nfin=16 l=20n
Nmux2_a1_p mux2_a1 q1 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a1 mux2_a1 0 {1f*cfactor}
Nmux2_b1_n mux2_b1 q1 0 0 nmos_lvt nfin=16 l=20n
Nmux2_b1_p mux2_b1 q1 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_b1 mux2_b1 0 {1f*cfactor}
Nmux2_c1_n mux2_c1 q1 0 0 nmos_lvt nfin=2 l=20n
Nmux2_c1_p mux2_c1 q1 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux2_c1 mux2_c1 0 {1f*cfactor}
Nmux2_a2_n mux2_a2 q2 0 0 nmos_lvt nfin=16 l=20n
Nmux2_a2_p mux2_a2 q2 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a2 mux2_a2 0 {1f*cfactor}
Nmux2_b2_n mux2_b2 q2 0 0 nmos_lvt nfin=16 l=20n
Nmux2_b2_p mux2_b2 q2 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_b2 mux2_b2 0 {1f*cfactor}
Nmux2_c2_n mux2_c2 q2 0 0 nmos_lvt nfin=2 l=20n
Nmux2_c2_p mux2_c2 q2 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux2_c2 mux2_c2 0 {1f*cfactor}
Nmux2_a3_n mux2_a3 q3 0 0 nmos_lvt nfin=16 l=20n
Nmux2_a3_p mux2_a3 q3 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a3 mux2_a3 0 {1f*cfactor}
Nmux2_b3_n mux2_b3 q3 0 0 nmos_lvt nfin=16 l=20n
Nmux2_b3_p mux2_b3 q3 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_b3 mux2_b3 0 {1f*cfactor}
Nmux2_c3_n mux2_c3 q3 0 0 nmos_lvt nfin=2 l=20n
Nmux2_c3_p mux2_c3 q3 vdd_load vdd_load pmos_lvt nfin=2 l=20n
Cmux2_c3 mux2_c3 0 {1f*cfactor}

* two current switches, two pairs of 8 fins each on c4p and c4n
Rcm_a1_p vdd_load cm_a1_p {50*rfactor}
Rcm_a1_n vdd_load cm_a1_n {50*rfactor}
Ncm_a1_p cm_a1_n c4p cm_tail_a1 0 nmos_lvt nfin=8 l=20n
Ncm_a1_n cm_a1_p c4n cm_tail_a1 0 nmos_lvt nfin=8 l=20n
Ncm_a1_t1 cm_tail_a1 nbias cm_tail_a1_mid 0 nmos_lvt nfin=30 l=20n
Ncm_a1_t2 cm_tail_a1_mid nbias 0 0 nmos_lvt nfin=30 l=20n
Rcm_a2_p vdd_load cm_a2_p {50*rfactor}
Rcm_a2_n vdd_load cm_a2_n {50*rfactor}
Ncm_a2_p cm_a2_n c4p cm_tail_a2 0 nmos_lvt nfin=8 l=20n
Ncm_a2_n cm_a2_p c4n cm_tail_a2 0 nmos_lvt nfin=8 l=20n
Ncm_a2_t1 cm_tail_a2 nbias cm_tail_a2_mid 0 nmos_lvt nfin=30 l=20n
Ncm_a2_t2 cm_tail_a2_mid nbias 0 0 nmos_lvt nfin=30 l=20n
Rcm_b1_p vdd_load cm_b1_p {50*rfactor}
Rcm_b1_n vdd_load cm_b1_n {50*rfactor}
Ncm_b1_p cm_b1_n c4p cm_tail_b1 0 nmos_lvt nfin=8 l=20n
Ncm_b1_n cm_b1_p c4n cm_tail_b1 0 nmos_lvt nfin=8 l=20n
Ncm_b1_t1 cm_tail_b1 nbias cm_tail_b1_mid 0 nmos_lvt nfin=30 l=20n
Ncm_b1_t2 cm_tail_b1_mid nbias 0 0 nmos_lvt nfin=30 l=20n
Rcm_b2_p vdd_load cm_b2_p {50*rfactor}
Rcm_b2_n vdd_load cm_b2_n {50*rfactor}
Ncm_b2_p cm_b2_n c4p cm_tail_b2 0 nmos_lvt nfin=8 l=20n
Ncm_b2_n cm_b2_p c4n cm_tail_b2 0 nmos_lvt nfin=8 l=20n
Ncm_b2_t1 cm_tail_b2 nbias cm_tail_b2_mid 0 nmos_lvt nfin=30 l=20n
Ncm_b2_t2 cm_tail_b2_mid nbias 0 0 nmos_lvt nfin=30 l=20n

.tran 0.5p 2600p

.control
run
let half = mean(v(vdd_clock))/2
let c4diff = v(c4p)-v(c4n)

* quadrature, from the third period on
meas tran q0_rise when v(q0)=$&half rise=1 td=1000p
meas tran q0_fall when v(q0)=$&half fall=1 td=1100p
meas tran q0_next when v(q0)=$&half rise=2 td=1000p
let q0_duty = (q0_fall-q0_rise)/(q0_next-q0_rise)
meas tran q1_rise when v(q1)=$&half rise=1 td=1000p
meas tran q1_fall when v(q1)=$&half fall=1 td=1225p
meas tran q1_next when v(q1)=$&half rise=2 td=1000p
let q1_duty = (q1_fall-q1_rise)/(q1_next-q1_rise)
meas tran q2_rise when v(q2)=$&half rise=1 td=1000p
meas tran q2_fall when v(q2)=$&half fall=1 td=1350p
meas tran q2_next when v(q2)=$&half rise=2 td=1000p
let q2_duty = (q2_fall-q2_rise)/(q2_next-q2_rise)
meas tran q3_rise when v(q3)=$&half rise=1 td=1000p
meas tran q3_fall when v(q3)=$&half fall=1 td=1475p
meas tran q3_next when v(q3)=$&half rise=2 td=1000p
let q3_duty = (q3_fall-q3_rise)/(q3_next-q3_rise)
meas tran ck0_edge when v(ck0)=$&half rise=1 td=900p
let ck0_to_q0 = q0_rise-ck0_edge
let spacing_q0_q1 = q1_rise-q0_rise
let spacing_q1_q2 = q2_rise-q1_rise
let spacing_q2_q3 = q3_rise-q2_rise
let spacing_q3_q0 = q0_next-q3_rise
print q0_duty q1_duty q2_duty q3_duty ck0_to_q0 spacing_q0_q1 spacing_q1_q2 spacing_q2_q3 spacing_q3_q0

* 4 GHz CML clock
meas tran c4p_high max v(c4p) from=1000p to=2500p
meas tran c4p_low min v(c4p) from=1000p to=2500p
meas tran c4n_high max v(c4n) from=1000p to=2500p
meas tran c4n_low min v(c4n) from=1000p to=2500p
let c4p_swing = c4p_high-c4p_low
let c4n_swing = c4n_high-c4n_low
meas tran ck4_to_c4_rise trig v(ck4) val=$&half rise=1 td=1000p targ c4diff val=0 rise=1 td=1000p
meas tran ck4_to_c4_fall trig v(ck4) val=$&half fall=1 td=1000p targ c4diff val=0 fall=1 td=1150p
meas tran c4_rise_400mv trig c4diff val=-0.2 rise=1 td=1000p targ c4diff val=0.2 rise=1 td=1000p
meas tran c4_high_time trig c4diff val=0 rise=1 td=1000p targ c4diff val=0 fall=1 td=1150p
let c4_duty = c4_high_time/250e-12
meas tran c4_up when c4diff=0 rise=1 td=1000p
let mid_high = c4_up+100e-12
let mid_low = c4_up+225e-12
meas tran c4p_settled_high find v(c4p) at=$&mid_high
meas tran c4p_settled_low find v(c4p) at=$&mid_low
let c4p_settled_swing = c4p_settled_high-c4p_settled_low
print c4p_swing c4n_swing c4p_settled_swing c4_duty

* supply
meas tran i_clock avg i(Vclock) from=1000p to=2500p
let clock_current_ma = -1000*i_clock
print clock_current_ma
wrdata tx_clock_buffer_phase.txt v(q0) v(q1) v(q2) v(q3) v(c4p) v(c4n) v(ck4) i(Vclock)
.endc
.end
