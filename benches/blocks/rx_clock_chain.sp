rx_clock_buffer and rx_cml_to_cmos with twelve slicer loads
.include header.spice
.param wire=1
.include ../../circuits/rx_bias.sp
.include ../../circuits/rx_clock_buffer.sp
.include ../../circuits/rx_cml_to_cmos.sp
.include ../../circuits/rx_slicer.sp

* clock on the common modes, cm1 - cm2 = +/-amp, starting at tfirst
* The offset is a difference between the common modes that steps in as the clock starts, as the
* ghost clock's idle offset does. The buffer's input coupling would remove an offset present from
* the operating point on.
.param cm=0.6 amp=0.03 offset=0.005 tedge=30p period=250p tfirst=100p

* supplies, one for each block so their currents can be read
Vddbuf vddbuf 0 {vdd}
Vddconv vddconv 0 {vdd}
Vddsl vddsl 0 {vdd}
Vss vss 0 0

* common modes through the termination dividers, 2.5 kohm each
Vcm1 cm1clock 0 pulse({cm-amp/2} {cm+amp/2} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Vcm2 cm2clock 0 pulse({cm+amp/2} {cm-amp/2} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Voffset1 cm1src cm1clock pwl(0 0 {tfirst} 0 {tfirst+tedge} {offset/2})
Voffset2 cm2src cm2clock pwl(0 0 {tfirst} 0 {tfirst+tedge} {-offset/2})
Rcm1 cm1src cm1 2.5k
Rcm2 cm2src cm2 2.5k

* receiver bias, only its clock line is loaded
Iref vddbuf iref 100u
Xbias vddbuf vss iref nbias_buffer_a nbias_buffer_b nbias_delay_a nbias_delay_b nbias rx_bias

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

.control
let tfirst = 100p
let tstop = 7.5n
let band = 0.3
let tail = 8
let failed = 0
let worst_low = 100
let worst_high = 0
let settle_worst = 0

* outputs with the clock stopped
alterparam amp=0
reset
op
let ck_stopped_v = v(ck)
let ckb_stopped_v = v(ckb)
let vcp_stopped_v = v(xconvert.vcp)
let vcn_stopped_v = v(xconvert.vcn)
echo "ck_stopped_v = $&ck_stopped_v"
echo "ckb_stopped_v = $&ckb_stopped_v"
echo "control_ck_stopped_v = $&vcp_stopped_v"
echo "control_ckb_stopped_v = $&vcn_stopped_v"
alterparam amp=0.03

* clock running, 5 mV of offset of each sign
foreach offset_value 0.005 -0.005
  alterparam offset=$offset_value
  reset
  tran 1p 7.5n
  let half = 0.5*v(vddconv)[0]
  let offset_mv = 1000*$offset_value
  echo "offset_mv = $&offset_mv"

  * duty of every whole cycle from the clock's start
  foreach clock ck ckb
    let dmin = 100
    let dmax = 0
    let rises = vector(60)*0
    let duties = vector(60)*0
    let tstart = tfirst - 10p
    let cycles = 0
    let done = 0
    while done eq 0
      if cycles ge 59
        echo "Error: no end to the cycles of $clock"
        let const.failed = 1
        let done = 1
      end
      meas tran trise when v($clock)=$&half rise=1 td=$&tstart
      meas tran tfall when v($clock)=$&half fall=1 td=$&trise
      meas tran tnext when v($clock)=$&half rise=1 td=$&tfall
      if trise le tstart
        echo "Error: no rising edge of $clock after $&tstart s"
        let const.failed = 1
        let done = 1
      end
      if tnext le tfall
        echo "Error: no whole cycle of $clock after $&tstart s"
        let const.failed = 1
        let done = 1
      end
      if done eq 0
        let duty = 100*(tfall - trise)/(tnext - trise)
        let rises[cycles] = trise
        let duties[cycles] = duty
        if trise ge tfirst + 3n
          if duty lt dmin
            let dmin = duty
          end
          if duty gt dmax
            let dmax = duty
          end
        end
        let cycles = cycles + 1
        let tstart = tnext - 10p
        if tnext gt tstop - 300p
          let done = 1
        end
      end
    end
    if cycles lt 20
      echo "Error: only $&cycles cycles of $clock measured"
      let const.failed = 1
    end

    * final duty, the mean of the last cycles
    let final = 0
    let index = cycles - tail
    while index lt cycles
      let final = final + duties[index]/tail
      let index = index + 1
    end

    * settled from the cycle after the last one outside the band
    * The last cycles must lie inside the band themselves, or the loop is still moving at the end.
    let first = 0
    let index = 0
    while index lt cycles
      if abs(duties[index] - final) gt band
        let first = index + 1
      end
      let index = index + 1
    end
    if first gt cycles - tail
      echo "Error: $clock still moving in its last cycles"
      let const.failed = 1
      let first = cycles - tail
    end
    let settle_ns = (rises[first] - tfirst)*1e9
    echo "settle_{$clock}_ns = $&settle_ns"
    echo "final_{$clock}_pct = $&final"
    echo "duty_{$clock}_min_pct = $&dmin"
    echo "duty_{$clock}_max_pct = $&dmax"
    if dmin lt worst_low
      let const.worst_low = dmin
    end
    if dmax gt worst_high
      let const.worst_high = dmax
    end
    if settle_ns gt settle_worst
      let const.settle_worst = settle_ns
    end
  end

  * cml swing at the buffer output
  meas tran ckp_max max v(ckp) from=3n to=$&tstop
  meas tran ckp_min min v(ckp) from=3n to=$&tstop
  let swing_ckp_v = ckp_max - ckp_min
  echo "swing_ckp_v = $&swing_ckp_v"

  * delay from the cm1 - cm2 zero crossing, less the offset, to the clock edges
  let cmdiff = v(cm1) - v(cm2) - v(cm1src) + v(cm1clock) + v(cm2src) - v(cm2clock)
  meas tran zero_rise when cmdiff=0 rise=1 td=5n
  meas tran ck_rise when v(ck)=$&half rise=1 td=$&zero_rise
  meas tran zero_fall when cmdiff=0 fall=1 td=5n
  meas tran ck_fall when v(ck)=$&half fall=1 td=$&zero_fall
  let delay_rise_ps = (ck_rise - zero_rise)*1e12
  let delay_fall_ps = (ck_fall - zero_fall)*1e12
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"

  * supply currents
  meas tran ibuf avg i(vddbuf) from=3n to=$&tstop
  meas tran iconv avg i(vddconv) from=3n to=$&tstop
  let buffer_ma = -ibuf*1e3
  let converter_ma = -iconv*1e3
  echo "buffer_supply_ma = $&buffer_ma"
  echo "converter_supply_ma = $&converter_ma"
  if offset_mv gt 0
    wrdata chain.txt v(cm1,cm2) v(ckp,ckn) v(ck) v(ckb) v(xconvert.vcp) v(xconvert.vcn)
  end
end

* worst of both offsets and both clocks
echo "settle_ns = $&settle_worst"
echo "duty_min_pct = $&worst_low"
echo "duty_max_pct = $&worst_high"
if failed ne 0
  echo "Error: duty measurement incomplete"
end
.endc
.end
