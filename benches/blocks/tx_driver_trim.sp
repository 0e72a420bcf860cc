* tx_driver trim sweep and full-scale headroom
.include header.spice
.param wire=1
.include ../../circuits/tx_driver.sp
.include ../../circuits/tx_bias.sp
.include ../../circuits/tx_odt.sp
.include ../../circuits/tx_cm_switch.sp
.param hi={vdd} lo={vdd-0.4}

* supplies and reference
Vsupply vdd 0 {vdd}
Vdriver vdd vdd_driver 0
Vground vss_driver 0 0
Iref vdd iref 100u

* held level, thermometer coded, level 0
Vt1p t1p_src 0 {lo}
Vt1n t1n_src 0 {hi}
Vt2p t2p_src 0 {lo}
Vt2n t2n_src 0 {hi}
Vt3p t3p_src 0 {lo}
Vt3n t3n_src 0 {hi}
Rt1p t1p_src t1p 100
Rt1n t1n_src t1n 100
Rt2p t2p_src t2p 100
Rt2n t2n_src t2n 100
Rt3p t3p_src t3p 100
Rt3n t3n_src t3n 100

* trim codes, all at mid-scale
Vtrim1_0 trim1_0_src 0 0
Vtrim1_1 trim1_1_src 0 0
Vtrim1_2 trim1_2_src 0 0
Vtrim1_3 trim1_3_src 0 0
Vtrim1_4 trim1_4_src 0 0
Vtrim1_5 trim1_5_src 0 {vdd}
Vtrim2_0 trim2_0_src 0 0
Vtrim2_1 trim2_1_src 0 0
Vtrim2_2 trim2_2_src 0 0
Vtrim2_3 trim2_3_src 0 0
Vtrim2_4 trim2_4_src 0 0
Vtrim2_5 trim2_5_src 0 {vdd}
Vtrim3_0 trim3_0_src 0 0
Vtrim3_1 trim3_1_src 0 0
Vtrim3_2 trim3_2_src 0 0
Vtrim3_3 trim3_3_src 0 0
Vtrim3_4 trim3_4_src 0 0
Vtrim3_5 trim3_5_src 0 {vdd}
Rtrim1_0 trim1_0_src trim1_0 100
Rtrim1_1 trim1_1_src trim1_1 100
Rtrim1_2 trim1_2_src trim1_2 100
Rtrim1_3 trim1_3_src trim1_3 100
Rtrim1_4 trim1_4_src trim1_4 100
Rtrim1_5 trim1_5_src trim1_5 100
Rtrim2_0 trim2_0_src trim2_0 100
Rtrim2_1 trim2_1_src trim2_1 100
Rtrim2_2 trim2_2_src trim2_2 100
Rtrim2_3 trim2_3_src trim2_3 100
Rtrim2_4 trim2_4_src trim2_4 100
Rtrim2_5 trim2_5_src trim2_5 100
Rtrim3_0 trim3_0_src trim3_0 100
Rtrim3_1 trim3_1_src trim3_1 100
Rtrim3_2 trim3_2_src trim3_2 100
Rtrim3_3 trim3_3_src trim3_3 100
Rtrim3_4 trim3_4_src trim3_4 100
Rtrim3_5 trim3_5_src trim3_5 100

Xbias vdd 0 iref nbias tx_bias
Xdriver vdd_driver vss_driver t1p t1n t2p t2n t3p t3n
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ nbias padp padn tx_driver
Xodt vdd padp padn tx_odt

* far end of the channel
Rfar_p vdd padp {50*rfactor}
Rfar_n vdd padn {50*rfactor}

* both common-mode switches of the group held on this pair, 1.5 mA a leg
Vc4p c4p_src 0 {hi}
Vc4n c4n_src 0 {lo}
Rc4p c4p_src c4p 100
Rc4n c4n_src c4n 100
Xcm_a vdd 0 c4p c4n nbias padp padn other_p other_n tx_cm_switch
Xcm_b vdd 0 c4p c4n nbias padp padn other_p other_n tx_cm_switch
Rother_p vdd other_p {25*rfactor}
Rother_n vdd other_n {25*rfactor}

.control
* control-language helpers
let supply = 0
let inlow = 0
let inhigh = 0
let base = 0
let code = 0
let bit = 0
let setting = 0
let k = 0
let steps = vector(64)
let full = vector(4)
let segments = vector(4)
let pads = vector(4)
op
let const.supply = v(vdd)
let const.inhigh = const.supply
let const.inlow = const.supply - 0.4

* segment 1 step at every code, the others at mid-scale
echo "sweeping segment 1 over 64 codes"
while code < 64
  let const.k = 0
  while const.k < 6
    let const.bit = floor(const.code/2^const.k) - 2*floor(const.code/2^(const.k + 1))
    let const.setting = const.supply*const.bit
    alter vtrim1_$&k dc = $&setting
    let const.k = const.k + 1
  end
  alter vt1p dc = $&inlow
  alter vt1n dc = $&inhigh
  op
  let const.base = v(padp) - v(padn)
  alter vt1p dc = $&inhigh
  alter vt1n dc = $&inlow
  op
  let const.steps[const.code] = v(padp) - v(padn) - const.base
  let const.code = const.code + 1
end
setplot const
let nominal = steps[32]
let lsb = steps[1,63] - steps[0,62]
let share = 100*lsb/nominal
let step_code0_mv = 1000*steps[0]
let step_code31_mv = 1000*steps[31]
let step_code32_mv = 1000*steps[32]
let step_code33_mv = 1000*steps[33]
let step_code63_mv = 1000*steps[63]
let range_low_pct = 100*(steps[0]/nominal - 1)
let range_high_pct = 100*(steps[63]/nominal - 1)
let lsb_max_pct = vecmax(share)
let lsb_min_pct = vecmin(share)
print step_code0_mv step_code31_mv step_code32_mv step_code33_mv step_code63_mv
print range_low_pct range_high_pct lsb_max_pct lsb_min_pct

* every segment at code 63, levels 0 to 3
echo "full scale on all segments"
let k = 0
while k < 6
  alter vtrim1_$&k dc = $&supply
  let const.k = const.k + 1
end
let k = 0
while k < 5
  alter vtrim2_$&k dc = $&supply
  alter vtrim3_$&k dc = $&supply
  let const.k = const.k + 1
end
alter vt1p dc = $&inlow
alter vt1n dc = $&inhigh
let k = 0
while k < 4
  op
  let const.full[const.k] = v(padp) - v(padn)
  let const.segments[const.k] = i(vground) - i(vdriver)
  let const.pads[const.k] = (v(padp) + v(padn) - abs(v(padp) - v(padn)))/2
  if const.k = 0
    alter vt1p dc = $&inhigh
    alter vt1n dc = $&inlow
  end
  if const.k = 1
    alter vt2p dc = $&inhigh
    alter vt2n dc = $&inlow
  end
  if const.k = 2
    alter vt3p dc = $&inhigh
    alter vt3n dc = $&inlow
  end
  let const.k = const.k + 1
end
setplot const
let full_level0 = full[0]
let full_level3 = full[3]
let full_steps = full[1,3] - full[0,2]
let full_ratio = vecmin(full_steps)/vecmax(full_steps)
let full_segments_ma = 1000*mean(segments)
let full_segments_spread_pct = 100*(vecmax(segments) - vecmin(segments))/mean(segments)
let full_pad_min = vecmin(pads)
print full_level0 full_level3 full_ratio full_segments_ma full_segments_spread_pct full_pad_min
.endc
.end
