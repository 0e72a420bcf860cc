* tx_driver levels, steps and edge rate
.include header.spice
.param wire=1
.include ../../circuits/tx_driver.sp
.include ../../circuits/tx_bias.sp
.include ../../circuits/tx_odt.sp
.param hi={vdd} lo={vdd-0.4}

* supplies and reference
Vsupply vdd 0 {vdd}
Vdriver vdd vdd_driver 0
Iref vdd iref 100u
Vrfactor rfactor_probe 0 {rfactor}

* thermometer inputs, levels 0 1 2 3 0 3, 300 ps each
Vt1p t1p_src 0 pwl(0 {lo} 300p {lo} 320p {hi} 1200p {hi} 1220p {lo} 1500p {lo} 1520p {hi})
Vt1n t1n_src 0 pwl(0 {hi} 300p {hi} 320p {lo} 1200p {lo} 1220p {hi} 1500p {hi} 1520p {lo})
Vt2p t2p_src 0 pwl(0 {lo} 600p {lo} 620p {hi} 1200p {hi} 1220p {lo} 1500p {lo} 1520p {hi})
Vt2n t2n_src 0 pwl(0 {hi} 600p {hi} 620p {lo} 1200p {lo} 1220p {hi} 1500p {hi} 1520p {lo})
Vt3p t3p_src 0 pwl(0 {lo} 900p {lo} 920p {hi} 1200p {hi} 1220p {lo} 1500p {lo} 1520p {hi})
Vt3n t3n_src 0 pwl(0 {hi} 900p {hi} 920p {lo} 1200p {lo} 1220p {hi} 1500p {hi} 1520p {lo})
Rt1p t1p_src t1p 100
Rt1n t1n_src t1n 100
Rt2p t2p_src t2p 100
Rt2n t2n_src t2n 100
Rt3p t3p_src t3p 100
Rt3n t3n_src t3n 100

* trim at mid-scale, code 32
Vcode_hi code_hi_src 0 {vdd}
Vcode_lo code_lo_src 0 0
Rcode_hi code_hi_src code_hi 100
Rcode_lo code_lo_src code_lo 100

Xbias vdd 0 iref nbias tx_bias
Xdriver vdd_driver 0 t1p t1n t2p t2n t3p t3n
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ code_lo code_lo code_lo code_lo code_lo code_hi
+ nbias padp padn tx_driver
Xodt vdd padp padn tx_odt

* far end of the channel
Rfar_p vdd padp {50*rfactor}
Rfar_n vdd padn {50*rfactor}
Cfar_p vdd padp {150f*cfactor}
Cfar_n vdd padn {150f*cfactor}

.tran 0.5p 1800p
.control
run
let vdiff = v(padp) - v(padn)
let tin = v(t1p) - v(t1n)
let ipadn = 2*(v(vdd) - v(padn))/(50*v(rfactor_probe))

* settled levels
meas tran level0 avg vdiff from=240p to=290p
meas tran level1 avg vdiff from=540p to=590p
meas tran level2 avg vdiff from=840p to=890p
meas tran level3 avg vdiff from=1140p to=1190p
meas tran ipadn0 avg ipadn from=240p to=290p
meas tran ipadn1 avg ipadn from=540p to=590p
meas tran ipadn2 avg ipadn from=840p to=890p
meas tran ipadn3 avg ipadn from=1140p to=1190p
let step1 = level1 - level0
let step2 = level2 - level1
let step3 = level3 - level2
compose steps values step1 step2 step3
let level_ratio = vecmin(steps)/vecmax(steps)
let segment1_ma = 1000*(ipadn1 - ipadn0)
let segment2_ma = 1000*(ipadn2 - ipadn1)
let segment3_ma = 1000*(ipadn3 - ipadn2)
print level0 level1 level2 level3
print step1 step2 step3 level_ratio
print segment1_ma segment2_ma segment3_ma

* lowest pad and supply
meas tran padp_min min v(padp) from=200p to=1800p
meas tran padn_min min v(padn) from=200p to=1800p
compose pad_lows values padp_min padn_min
let pad_min = vecmin(pad_lows)
meas tran driver_pin avg i(vdriver) from=240p to=290p
let pad_ma = 1000*(2*(v(vdd) - v(padp))/(50*v(rfactor_probe)) + ipadn)
meas tran pads_ma avg pad_ma from=240p to=290p
let driver_pin_ma = 1000*driver_pin
print pad_min driver_pin_ma pads_ma

* rise time and delay of a 0 to 3 edge
let v20 = level0 + 0.2*(level3 - level0)
let v80 = level0 + 0.8*(level3 - level0)
let vmid = 0.5*(level0 + level3)
meas tran t20 when vdiff=$&v20 rise=1 from=1500p
meas tran t80 when vdiff=$&v80 rise=1 from=1500p
meas tran tpad when vdiff=$&vmid rise=1 from=1500p
meas tran tinput when tin=0 rise=1 from=1500p
let rise_ps = 1e12*(t80 - t20)
let delay_ps = 1e12*(tpad - tinput)
print rise_ps delay_ps
wrdata levels.txt vdiff v(padp) v(padn) tin
.endc
.end
