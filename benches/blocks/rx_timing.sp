rx data and clock path timing, stage by stage from the pads to the slicers
.include header.spice
.param wire=1

* start without gmin stepping, which fails on the group at ff_cold
.option noopiter rshunt=1e9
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
.param clock=0.015 outer=0.1725 held=0.0575

Vdd vdd 0 {vdd}

* pair a alternates levels 0 and 3, seen as its 4 GHz fundamental, pair b holds level 2
* Clock and data cross zero together at the pads, so every stage is timed on a 4 GHz sine.
Vbase base 0 {vbase}
Vclock clocksrc 0 sin(0 {clock*gain} 4G)
Vdata datasrc 0 sin(0 {outer*gain} 4G)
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
+ a_slicep a_slicen b_slicep b_slicen ck ckb cm1 cm2 rx_group

* start the bias loop near its solution
.nodeset v(xrx.nbias_clock)=0.355 v(xrx.xbias.ngate)=0.355 v(xrx.xbias.ampout)=0.39 v(iref)=0.4
+ v(xrx.xbias.atail)=0.2 v(xrx.xbias.amirror)=0.39

.tran 1p 4.2n

.control
run
let half = 0.5*v(vdd)[0]
let failed = 0

* probe points, each timed from the one before it, the first of a chain from the pads
let d_pad = v(a_padp) - v(a_padn)
let d_ctle = v(xrx.a_ctlep) - v(xrx.a_ctlen)
let d_slice = v(a_slicep) - v(a_slicen)
let c_pad = (v(a_padp) + v(a_padn) - v(b_padp) - v(b_padn))/2
let c_cm = v(cm1) - v(cm2)
let c_stage1 = v(xrx.xclockbuffer.o1p) - v(xrx.xclockbuffer.o1n)
let c_stage2 = v(xrx.xclockbuffer.o2p) - v(xrx.xclockbuffer.o2n)
let c_buffer = v(xrx.ckp) - v(xrx.ckn)
let c_first = v(xrx.xcmos.b1p) - half
let c_second = v(xrx.xcmos.b2p) - half
let c_third = v(xrx.xcmos.b3p) - half
let c_ck = v(ck) - half
let c_ckb = v(ckb) - half
set probes = ( d_pad d_ctle d_slice c_pad c_cm c_stage1 c_stage2 c_buffer c_first c_second c_third c_ck c_ckb )
let chain_start = vector(13)*0
let chain_start[0] = 1
let chain_start[3] = 1

* time eight crossings of every probe from 3 ns, when the loops have settled
* Each probe is searched from 40 ps before the one ahead of it, so a stage must lie within -40 to +85 ps.
let sums = vector(13)*0
let count = 0
let start = 3n
while count lt 8
  let index = 0
  foreach probe $probes
    if chain_start[index] eq 1
      let early = start
      meas tran tp when $probe=0 cross=1 td=$&early
      let first = tp
    else
      let early = previous - 40p
      meas tran tp when $probe=0 cross=1 td=$&early
      let sums[index] = sums[index] + tp - previous
    end
    if tp lt early
      echo "Error: no crossing of $probe after $&early s"
      let failed = 1
    end
    let previous = tp
    let index = index + 1
  end
  let start = first + 20p
  let count = count + 1
end
let delays = 1e12*sums/8

* stage delays and path totals
let stage_ctle_ps = delays[1]
let stage_delay_match_ps = delays[2]
let stage_divider_ps = delays[4]
let stage_buffer1_ps = delays[5]
let stage_buffer2_ps = delays[6]
let stage_buffer3_ps = delays[7]
let stage_converter1_ps = delays[8]
let stage_converter2_ps = delays[9]
let stage_converter3_ps = delays[10]
let stage_driver_ps = delays[11]
let ckb_skew_ps = delays[12]
let data_delay_ps = delays[1] + delays[2]
let clock_buffer_ps = delays[4] + delays[5] + delays[6] + delays[7]
let converter_ps = delays[8] + delays[9] + delays[10] + delays[11]
let clock_delay_ps = clock_buffer_ps + converter_ps
let path_skew_ps = clock_delay_ps - data_delay_ps
print stage_ctle_ps stage_delay_match_ps stage_divider_ps stage_buffer1_ps stage_buffer2_ps stage_buffer3_ps stage_converter1_ps stage_converter2_ps stage_converter3_ps stage_driver_ps ckb_skew_ps data_delay_ps clock_buffer_ps converter_ps clock_delay_ps path_skew_ps
if failed ne 0
  echo "Error: path timing incomplete"
end
.endc
.end
