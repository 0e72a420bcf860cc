rx data and clock path delays, pads to slicer input and CM1 - CM2 to the clock buffer output
.include header.spice
.param wire=1
.option itl1=1000
.include ../../circuits/rx_bias.sp
.include ../../circuits/rx_termination.sp
.include ../../circuits/rx_data_buffer.sp
.include ../../circuits/rx_delay_match.sp
.include ../../circuits/rx_clock_buffer.sp
.include ../../circuits/rx_cml_to_cmos.sp
.include ../../circuits/rx_slicer.sp
.include ../../circuits/rx_group.sp

* pad common mode as in rx_data_gain, forwarded clock of +/-15 mV on each pair's common mode
.param vcm={0.843*vdd} rterm={50*rfactor}
.param vbase={(vcm*(50+rterm)-50*vdd)/rterm}
.param gain={(50+rterm)/rterm}
.param clock=0.015 outer=0.1725 held=0.0575 trim=2.5

Vdd vdd 0 {vdd}

* pair a alternates levels 0 and 3 at 8 GBd, seen as its 4 GHz fundamental after the channel, and pair b holds level 2
* Both paths are timed on 4 GHz sines, because a sharp step would read the CTLE's early zero crossing as delay.
Vbase base 0 {vbase}
Vclock clocksrc 0 sin(0 {clock*gain} 4G)
Vdata datasrc 0 sin(0 {outer*gain} 4G 0 0 45)
Eap srcap base vol='v(clocksrc)+v(datasrc)/2'
Ean srcan base vol='v(clocksrc)-v(datasrc)/2'
Ebp srcbp base vol='-v(clocksrc)+{held*gain/2}'
Ebn srcbn base vol='-v(clocksrc)-{held*gain/2}'
Rap srcap a_padp 50
Ran srcan a_padn 50
Rbp srcbp b_padp 50
Rbn srcbn b_padn 50
Cap a_padp 0 150f
Can a_padn 0 150f
Cbp b_padp 0 150f
Cbn b_padn 0 150f

* receiver group, every threshold at zero
Iref vdd iref 100u
Vref ref 0 {vdd/2}
Xrx vdd 0 a_padp a_padn b_padp b_padn iref
+ ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref ref
+ a_q1r a_q2r a_q3r a_q1f a_q2f a_q3f b_q1r b_q2r b_q3r b_q1f b_q2f b_q3f
+ a_slicep a_slicen b_slicep b_slicen ck ckb cm1 cm2 rx_group delay_trim={trim}

* start the bias loop near its solution, which the group's operating point needs at ss_cold and tt
.nodeset v(xrx.nbias_clock)=0.355 v(xrx.xbias.ngate)=0.355 v(xrx.xbias.ampout)=0.39 v(iref)=0.4
+ v(xrx.xbias.atail)=0.2 v(xrx.xbias.amirror)=0.39

.tran 1p 3n

.control
run
let pad = v(a_padp)-v(a_padn)
let slice = v(a_slicep)-v(a_slicen)
let cmdiff = v(cm1)-v(cm2)
let paddiff = (v(a_padp)+v(a_padn)-v(b_padp)-v(b_padn))/2
let ckdiff = v(xrx.ckp)-v(xrx.ckn)

* data delay over four cycles, from the output crossing nearest each input crossing
let data_sum = 0
let start = 1.5n
let k = 0
while k lt 4
  meas tran pad_r when pad=0 rise=1 td=$&start
  let early = pad_r - 100p
  meas tran slice_r when slice=0 rise=1 td=$&early
  meas tran pad_f when pad=0 fall=1 td=$&pad_r
  let early = pad_f - 100p
  meas tran slice_f when slice=0 fall=1 td=$&early
  let data_sum = data_sum + slice_r - pad_r + slice_f - pad_f
  let start = pad_r + 200p
  let k = k + 1
end
let data_delay_ps = 1e12*data_sum/8

* clock delay over four cycles after the coupling has settled
let clock_sum = 0
let clock_pad_sum = 0
let start = 1.5n
let k = 0
while k lt 4
  meas tran cm_r when cmdiff=0 rise=1 td=$&start
  let early = cm_r - 100p
  meas tran ck_r when ckdiff=0 rise=1 td=$&early
  meas tran cm_f when cmdiff=0 fall=1 td=$&cm_r
  let early = cm_f - 100p
  meas tran ck_f when ckdiff=0 fall=1 td=$&early
  meas tran padcm_r when paddiff=0 rise=1 td=$&start
  meas tran padcm_f when paddiff=0 fall=1 td=$&padcm_r
  let clock_sum = clock_sum + ck_r - cm_r + ck_f - cm_f
  let clock_pad_sum = clock_pad_sum + ck_r - padcm_r + ck_f - padcm_f
  let start = cm_r + 200p
  let k = k + 1
end
let clock_delay_ps = 1e12*clock_sum/8
let clock_delay_pads_ps = 1e12*clock_pad_sum/8
let path_skew_ps = clock_delay_ps - data_delay_ps
let path_skew_pads_ps = clock_delay_pads_ps - data_delay_ps

* clock buffer swing, single ended
meas tran ckp_max max v(xrx.ckp) from=1.5n to=3n
meas tran ckp_min min v(xrx.ckp) from=1.5n to=3n
meas tran ckn_max max v(xrx.ckn) from=1.5n to=3n
meas tran ckn_min min v(xrx.ckn) from=1.5n to=3n
let clock_swing_v = min(ckp_max-ckp_min, ckn_max-ckn_min)
print data_delay_ps clock_delay_ps clock_delay_pads_ps path_skew_ps path_skew_pads_ps clock_swing_v
wrdata rx_path_delay.txt pad slice cmdiff ckdiff
.endc
.end
