* tx_cm_switch group, ghost clock at the pads
.include header.spice
.param wire=1
.include ../../circuits/tx_cm_switch.sp
.include ../../circuits/tx_driver.sp
.include ../../circuits/tx_bias.sp
.include ../../circuits/tx_odt.sp
.param hi={vdd} lo={vdd-0.4}

* supplies and reference
Vsupply vdd 0 {vdd}
Iref vdd iref 100u

* 4 GHz CML clock
Vc4p c4p_src 0 pulse({lo} {hi} 0 20p 20p 105p 250p)
Vc4n c4n_src 0 pulse({hi} {lo} 0 20p 20p 105p 250p)
Rc4p c4p_src c4p 100
Rc4n c4n_src c4n 100

* held data, pair 1 at level 3 and pair 2 at level 0
Vhi hi_src 0 {hi}
Vlo lo_src 0 {lo}
Rhi hi_src din_hi 100
Rlo lo_src din_lo 100
Vcode_hi code_hi_src 0 {vdd}
Vcode_lo code_lo_src 0 0
Rcode_hi code_hi_src code_hi 100
Rcode_lo code_lo_src code_lo 100

Xbias vdd 0 iref nbias tx_bias
Xdriver1 vdd 0 din_hi din_lo din_hi din_lo din_hi din_lo
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ nbias p1p p1n tx_driver
Xdriver2 vdd 0 din_lo din_hi din_lo din_hi din_lo din_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ nbias p2p p2n tx_driver
Xodt1 vdd p1p p1n tx_odt
Xodt2 vdd p2p p2n tx_odt

* switch A owns pair 1, switch B owns pair 2 and runs in opposite phase
Xswitch_a vdd 0 c4p c4n nbias p1p p1n p2p p2n tx_cm_switch
Xswitch_b vdd 0 c4n c4p nbias p2p p2n p1p p1n tx_cm_switch

* far end of the channel
Rfar1p vdd p1p {50*rfactor}
Rfar1n vdd p1n {50*rfactor}
Rfar2p vdd p2p {50*rfactor}
Rfar2n vdd p2n {50*rfactor}
Cfar1p vdd p1p {150f*cfactor}
Cfar1n vdd p1n {150f*cfactor}
Cfar2p vdd p2p {150f*cfactor}
Cfar2n vdd p2n {150f*cfactor}

.tran 0.5p 1500p
.control
run
let ghost = (v(p1p) + v(p1n) - v(p2p) - v(p2n))/2
let diff1 = v(p1p) - v(p1n)
let diff2 = v(p2p) - v(p2n)

* clock at the pads over four periods
meas tran ghost_max max ghost from=500p to=1500p
meas tran ghost_min min ghost from=500p to=1500p
let ghost_mvpp = 1000*(ghost_max - ghost_min)
let g20 = ghost_min + 0.2*(ghost_max - ghost_min)
let g80 = ghost_min + 0.8*(ghost_max - ghost_min)
meas tran t20 when ghost=$&g20 rise=1 from=1000p
meas tran t80 when ghost=$&g80 rise=1 from=1000p
meas tran f80 when ghost=$&g80 fall=1 from=1000p
meas tran f20 when ghost=$&g20 fall=1 from=1000p
let rise_ps = 1e12*(t80 - t20)
let fall_ps = 1e12*(f20 - f80)
print ghost_mvpp rise_ps fall_ps

* differential feedthrough
meas tran diff1_max max diff1 from=500p to=1500p
meas tran diff1_min min diff1 from=500p to=1500p
meas tran diff2_max max diff2 from=500p to=1500p
meas tran diff2_min min diff2 from=500p to=1500p
let feedthrough1_mvpp = 1000*(diff1_max - diff1_min)
let feedthrough2_mvpp = 1000*(diff2_max - diff2_min)
print feedthrough1_mvpp feedthrough2_mvpp diff1_max diff2_min
wrdata group.txt ghost diff1 diff2 v(c4p) v(c4n)
.endc
.end
