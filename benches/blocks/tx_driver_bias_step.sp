* tx_bias loop settling with a group's load on nbias
.include header.spice
.param wire=1
.include ../../circuits/tx_driver.sp
.include ../../circuits/tx_bias.sp
.include ../../circuits/tx_odt.sp
.include ../../circuits/tx_cm_switch.sp
.param hi={vdd} lo={vdd-0.4}

* supply with a 10 mV step at 20 ns
Vsupply vdd 0 pwl(0 {vdd} 20n {vdd} 20.1n {vdd+0.01})
Iref vdd iref 100u

* kick of 100 uA for 200 ps into nbias at 5 ns, as from the tails' drain steps
Ikick nbias 0 pulse(0 100u 5n 20p 20p 200p 1)

* both drivers held at level 1, mid-scale trim
Vt_on ton_src 0 {hi}
Vt_off toff_src 0 {lo}
Rt_on ton_src ton 100
Rt_off toff_src toff 100
Vcode_hi code_hi_src 0 {vdd}
Vcode_lo code_lo_src 0 0
Rcode_hi code_hi_src code_hi 100
Rcode_lo code_lo_src code_lo 100
Xbias vdd 0 iref nbias tx_bias
Xdriver_a vdd 0 ton toff toff ton toff ton
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ nbias a_padp a_padn tx_driver
Xdriver_b vdd 0 ton toff toff ton toff ton
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ nbias b_padp b_padn tx_driver
Xodt_a vdd a_padp a_padn tx_odt
Xodt_b vdd b_padp b_padn tx_odt
Rfar_ap vdd a_padp {50*rfactor}
Rfar_an vdd a_padn {50*rfactor}
Rfar_bp vdd b_padp {50*rfactor}
Rfar_bn vdd b_padn {50*rfactor}

* common-mode switches of the group, clock held
Xcm_a vdd 0 ton toff nbias a_padp a_padn b_padp b_padn tx_cm_switch
Xcm_b vdd 0 toff ton nbias b_padp b_padn a_padp a_padn tx_cm_switch

* the six mux tails of the group hang on nbias directly
Vmux_drain mux_drain 0 0.3
Nmux_top mux_drain nbias mux_mid 0 nmos_lvt nfin=240 l=20n
Nmux_bot mux_mid nbias 0 0 nmos_lvt nfin=240 l=20n

.tran 5p 40n
.control
run
meas tran nbias_start avg v(nbias) from=4n to=5n
meas tran nbias_peak max v(nbias) from=5n to=19n
meas tran nbias_low min v(nbias) from=5n to=19n
meas tran nbias_kicked avg v(nbias) from=18n to=20n
meas tran nbias_supply avg v(nbias) from=38n to=40n
let drop = v(vdd) - v(xbias.rep_drain)
meas tran drop_start avg drop from=4n to=5n
meas tran drop_end avg drop from=38n to=40n
let kick_peak_mv = 1000*(nbias_peak - nbias_start)
let kick_dip_mv = 1000*(nbias_start - nbias_low)
let kick_residue_mv = 1000*(nbias_kicked - nbias_start)
let replica_drop_start_mv = 1000*drop_start
let replica_drop_end_mv = 1000*drop_end
print kick_peak_mv kick_dip_mv kick_residue_mv replica_drop_start_mv replica_drop_end_mv
wrdata bias_step.txt v(nbias) v(xbias.amp_out) v(xbias.rep_drain)
.endc
.end
