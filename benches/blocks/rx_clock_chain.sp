rx_clock_buffer and rx_cml_to_cmos with twelve slicer loads
.include header.spice
.param wire=1
.include ../../circuits/rx_clock_buffer.sp
.include ../../circuits/rx_cml_to_cmos.sp
.include ../../circuits/rx_slicer.sp

* clock on the common modes, cm1 - cm2 = +/-amp, dc difference of offset
.param cm=0.6 amp=0.03 offset=0 tedge=30p period=250p tfirst=100p

* supplies, one for each block so their currents can be read
Vddbuf vddbuf 0 {vdd}
Vddconv vddconv 0 {vdd}
Vddsl vddsl 0 {vdd}
Vss vss 0 0

* common modes through the termination dividers, 2.5 kohm each
Vcm1 cm1src 0 pulse({cm-amp/2+offset/2} {cm+amp/2+offset/2} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Vcm2 cm2src 0 pulse({cm+amp/2-offset/2} {cm-amp/2-offset/2} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Rcm1 cm1src cm1 2.5k
Rcm2 cm2src cm2 2.5k

* bias current
Iref vddbuf nbias 100u

* blocks under test
Xbuffer vddbuf vss cm1 cm2 nbias ckp ckn rx_clock_buffer
Xconvert vddconv vss ckp ckn ck ckb rx_cml_to_cmos

* six slicers on each clock, data held at a small positive difference
Vdp dp 0 0.51
Vdn dn 0 0.49
Vref ref 0 0.5
Xs1 vddsl vss dp dn ref ref ck q1 qb1 rx_slicer
Xs2 vddsl vss dp dn ref ref ck q2 qb2 rx_slicer
Xs3 vddsl vss dp dn ref ref ck q3 qb3 rx_slicer
Xs4 vddsl vss dp dn ref ref ck q4 qb4 rx_slicer
Xs5 vddsl vss dp dn ref ref ck q5 qb5 rx_slicer
Xs6 vddsl vss dp dn ref ref ck q6 qb6 rx_slicer
Xs7 vddsl vss dp dn ref ref ckb q7 qb7 rx_slicer
Xs8 vddsl vss dp dn ref ref ckb q8 qb8 rx_slicer
Xs9 vddsl vss dp dn ref ref ckb q9 qb9 rx_slicer
Xs10 vddsl vss dp dn ref ref ckb q10 qb10 rx_slicer
Xs11 vddsl vss dp dn ref ref ckb q11 qb11 rx_slicer
Xs12 vddsl vss dp dn ref ref ckb q12 qb12 rx_slicer

.tran 1p 9.5n

.control
let settle = 4.9n
let cycles = 16
let case = 1
while case le 2
  if case eq 2
    alterparam amp=0.02
    alterparam offset=0.005
    reset
  end
  run
  echo "case $&case"
  let half = 0.5*v(vddbuf)[0]

  * duty of ck and ckb, cycle by cycle
  foreach clock ck ckb
    let dmin = 100
    let dmax = 0
    let tstart = settle
    let k = 0
    while k lt cycles
      meas tran trise when v($clock)=$&half rise=1 td=$&tstart
      meas tran tfall when v($clock)=$&half fall=1 td=$&trise
      meas tran tnext when v($clock)=$&half rise=1 td=$&tfall
      let duty = 100*(tfall - trise)/(tnext - trise)
      if duty lt dmin
        let dmin = duty
      end
      if duty gt dmax
        let dmax = duty
      end
      let tstart = tnext - 10p
      let k = k + 1
    end
    echo "duty_{$clock}_min_pct = $&dmin"
    echo "duty_{$clock}_max_pct = $&dmax"
  end

  * cml swing at the buffer output
  meas tran ckp_max max v(ckp) from=$&settle to=9.5n
  meas tran ckp_min min v(ckp) from=$&settle to=9.5n
  meas tran ckn_max max v(ckn) from=$&settle to=9.5n
  meas tran ckn_min min v(ckn) from=$&settle to=9.5n
  let swing_ckp = ckp_max - ckp_min
  let swing_ckn = ckn_max - ckn_min
  echo "swing_ckp_v = $&swing_ckp"
  echo "swing_ckn_v = $&swing_ckn"

  * delay from the cm1 - cm2 zero crossing to the clock edges
  let cmdiff = v(cm1) - v(cm2)
  meas tran zero_rise when cmdiff=0 rise=1 td=$&settle
  meas tran ck_rise when v(ck)=$&half rise=1 td=$&zero_rise
  meas tran zero_fall when cmdiff=0 fall=1 td=$&settle
  meas tran ck_fall when v(ck)=$&half fall=1 td=$&zero_fall
  let delay_rise = ck_rise - zero_rise
  let delay_fall = ck_fall - zero_fall
  let delay_rise_ps = delay_rise*1e12
  let delay_fall_ps = delay_fall*1e12
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"

  * supply currents
  meas tran ibuf avg i(vddbuf) from=$&settle to=9.5n
  meas tran iconv avg i(vddconv) from=$&settle to=9.5n
  let buffer_ma = -ibuf*1e3
  let converter_ma = -iconv*1e3
  echo "buffer_supply_ma = $&buffer_ma"
  echo "converter_supply_ma = $&converter_ma"
  if case eq 1
    wrdata chain1.txt v(cm1,cm2) v(xbuffer.g1p,xbuffer.g1n) v(xbuffer.o1p) v(xbuffer.o1n) v(ckp) v(ckn) v(xconvert.ap) v(xconvert.b1p) v(ck) v(ckb)
  end
  let case = case + 1
end
.endc
.end
