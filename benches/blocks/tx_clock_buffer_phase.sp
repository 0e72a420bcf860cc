tx_clock_buffer phase against the data launch, one transmitter group
.include header.spice
.param wire=1
.include ../../circuits/tx_clock_buffer.sp
.include ../../circuits/tx_mux4.sp
.include ../../circuits/tx_driver.sp
.include ../../circuits/tx_odt.sp
.include ../../circuits/tx_cm_switch.sp
.include ../../circuits/tx_bias.sp
.include ../../circuits/tx_pair.sp
.include ../../circuits/tx_group.sp

* supplies, the clock buffer on its own so its current can be read
Vdd vdd 0 {vdd}
Vss vss 0 0

* bench clocks as in the lane: q edges at 100 ps + n*125 ps, ck4 rising 62.5 ps after each even one
Vck0 ck0_src 0 PULSE(0 {vdd} 90p 20p 20p 230p 500p)
Vck90 ck90_src 0 PULSE(0 {vdd} 215p 20p 20p 230p 500p)
Vck180 ck180_src 0 PULSE({vdd} 0 90p 20p 20p 230p 500p)
Vck270 ck270_src 0 PULSE({vdd} 0 215p 20p 20p 230p 500p)
Vck4 ck4_src 0 PULSE({vdd} 0 27.5p 20p 20p 105p 250p)
Vck4b ck4b_src 0 PULSE(0 {vdd} 27.5p 20p 20p 105p 250p)
Rck0 ck0_src ck0 100
Rck90 ck90_src ck90 100
Rck180 ck180_src ck180 100
Rck270 ck270_src ck270 100
Rck4 ck4_src ck4 100
Rck4b ck4b_src ck4b 100

* symbols 0, 3, 0, 3 on both pairs, so every UI has a full-swing edge and the pairs' common modes match
Rmsb0 msb0 vss 100
Rmsb1 msb1 vdd 100
Rmsb2 msb2 vss 100
Rmsb3 msb3 vdd 100
Rlsb lsb vss 100

* mid-scale trim, code 32
Rtrimhigh trimhigh vdd 100
Rtrimlow trimlow vss 100

* reference current for tx_bias
Iref vdd iref 100u

Xgroup vdd vss ck0 ck90 ck180 ck270 ck4 ck4b iref
+ msb0 msb1 msb2 msb3 lsb lsb lsb lsb msb0 msb1 msb2 msb3 lsb lsb lsb lsb
+ trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimhigh
+ trimlow trimlow trimlow trimlow trimlow trimhigh
+ trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimhigh
+ trimlow trimlow trimlow trimlow trimlow trimhigh
+ a_padp a_padn b_padp b_padn tx_group

* far end of each pad: 150 fF and 50 ohm to vdd
Cpad_ap a_padp 0 150f
Cpad_an a_padn 0 150f
Cpad_bp b_padp 0 150f
Cpad_bn b_padn 0 150f
Rfar_ap a_padp vdd 50
Rfar_an a_padn vdd 50
Rfar_bp b_padp vdd 50
Rfar_bn b_padn vdd 50

.control
tran 1p 3.1n 0 2p
let failed = 0
let tstart = 1.1n
let data = v(a_padp) - v(a_padn)
let clock = (v(a_padp) + v(a_padn) - v(b_padp) - v(b_padn))/2

* data launches: level 3 from q1 and q3 at 225 ps + n*250 ps, level 0 from q0 and q2 at 100 ps + n*250 ps
* ghost clock: ck4 rising at 162.5 ps + n*250 ps pulls CM1 down, ck4 falling at 287.5 ps lifts it
let k = 1
let data_rise_sum = 0
let data_fall_sum = 0
let clock_rise_sum = 0
let clock_fall_sum = 0
let difference_min = 1
let difference_max = -1
while k le 6
  meas tran data_rise when data=0 rise=$&k td=$&tstart
  meas tran data_fall when data=0 fall=$&k td=$&tstart
  meas tran clock_fall when clock=0 fall=$&k td=$&tstart
  meas tran clock_rise when clock=0 rise=$&k td=$&tstart
  if data_rise le tstart
    let failed = 1
  end
  let delay_data_rise = data_rise - 225p - 250p*floor((data_rise - 225p)/250p)
  let delay_data_fall = data_fall - 100p - 250p*floor((data_fall - 100p)/250p)
  let delay_clock_fall = clock_fall - 162.5p - 250p*floor((clock_fall - 162.5p)/250p)
  let delay_clock_rise = clock_rise - 287.5p - 250p*floor((clock_rise - 287.5p)/250p)
  let data_rise_sum = data_rise_sum + delay_data_rise
  let data_fall_sum = data_fall_sum + delay_data_fall
  let clock_rise_sum = clock_rise_sum + delay_clock_rise
  let clock_fall_sum = clock_fall_sum + delay_clock_fall
  let difference = (delay_data_rise + delay_data_fall - delay_clock_rise - delay_clock_fall)/2
  if difference lt difference_min
    let difference_min = difference
  end
  if difference gt difference_max
    let difference_max = difference
  end
  let k = k + 1
end
let data_delay_ps = 1e12*(data_rise_sum + data_fall_sum)/12
let clock_delay_ps = 1e12*(clock_rise_sum + clock_fall_sum)/12
let data_delay_rise_ps = 1e12*data_rise_sum/6
let data_delay_fall_ps = 1e12*data_fall_sum/6
let clock_delay_rise_ps = 1e12*clock_rise_sum/6
let clock_delay_fall_ps = 1e12*clock_fall_sum/6
let delay_difference_ps = data_delay_ps - clock_delay_ps
let difference_spread_ps = 1e12*(difference_max - difference_min)
echo "data_delay_ps = $&data_delay_ps"
echo "data_delay_rise_ps = $&data_delay_rise_ps"
echo "data_delay_fall_ps = $&data_delay_fall_ps"
echo "clock_delay_ps = $&clock_delay_ps"
echo "clock_delay_rise_ps = $&clock_delay_rise_ps"
echo "clock_delay_fall_ps = $&clock_delay_fall_ps"
echo "delay_difference_ps = $&delay_difference_ps"
echo "difference_spread_ps = $&difference_spread_ps"

* ghost clock and data swing at the pads
meas tran clock_max max clock from=$&tstart to=3n
meas tran clock_min min clock from=$&tstart to=3n
meas tran data_max max data from=$&tstart to=3n
meas tran data_min min data from=$&tstart to=3n
let ghost_clock_mvpp = 1000*(clock_max - clock_min)
let data_mvpp = 1000*(data_max - data_min)
echo "ghost_clock_mvpp = $&ghost_clock_mvpp"
echo "data_mvpp = $&data_mvpp"

* supply of the whole group
meas tran i_group avg i(vdd) from=$&tstart to=3n
let group_supply_ma = -1000*i_group
echo "group_supply_ma = $&group_supply_ma"
wrdata tx_clock_buffer_phase.txt data clock v(xgroup.c4p) v(xgroup.c4n)
if failed ne 0
  echo "Error: fewer data crossings than expected"
end
.endc
.end
