rx data path gain and swing, pad to slicer input
.include header.spice
.param wire=1
* The slicers in reset leave their latches free in a DC sweep, which lost convergence at ff_cold_rc,
* so every node carries 10 Gohm to ground, as in the group's decks.
.option noopiter rshunt=1e10
.include ../../circuits/rx_bias.sp
.include ../../circuits/rx_termination.sp
.include ../../circuits/rx_data_buffer.sp
.include ../../circuits/rx_delay_match.sp
.include ../../circuits/rx_slicer.sp

* pad common mode scales with vdd, as the transmitter's swing reference makes it
.param vcm={0.843*vdd}
.param rterm={50*rfactor}
.param vbase={(vcm*(50+rterm)-50*vdd)/rterm}

* supplies, one a block
Vterm vddt 0 {vdd}
Vbias vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdly vddd 0 {vdd}
Vsl vdds 0 {vdd}
Vss vss 0 0

* differential source through 50 ohm a leg and the pads
Vbase base 0 {vbase}
Vdiff diff 0 dc 0 ac 1
Ep srcp base diff 0 0.5
En srcn base diff 0 -0.5
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 150f
Cpadn padn 0 150f

* bias from the bench reference
Iref vddr iref 100u
Xbias vddr vss iref nbb nbb2 nbd nbd2 nbc rx_bias

* data path
Xterm vddt padp padn cm rx_termination
Xbuf vddb vss padp padn nbb bp bn rx_data_buffer
Xdly vddd vss bp bn nbd op on rx_delay_match trim=2.5

* six slicers as the load, clocks held in reset, thresholds at the slicer common mode
Vclk clk 0 0
Vref ref 0 {vdd/2}
Xs1 vdds vss op on ref ref clk q1 qb1 rx_slicer
Xs2 vdds vss op on ref ref clk q2 qb2 rx_slicer
Xs3 vdds vss op on ref ref clk q3 qb3 rx_slicer
Xs4 vdds vss op on ref ref clk q4 qb4 rx_slicer
Xs5 vdds vss op on ref ref clk q5 qb5 rx_slicer
Xs6 vdds vss op on ref ref clk q6 qb6 rx_slicer

.control
* operating point: drops and currents at zero input
op
let vdd_v = v(vddt)
let replica_drop_mv = 1e3*(vdd_v - v(xbias.replica))
let buffer_drop_mv = 1e3*(vdd_v - (v(bp)+v(bn))/2)
let delay_drop_mv = 1e3*(vdd_v - (v(op)+v(on))/2)
let pad_cm_v = (v(padp)+v(padn))/2
let buffer_ma = -1e3*i(Vbuf)
let delay_ma = -1e3*i(Vdly)
let bias_ma = -1e3*i(Vbias)
print replica_drop_mv buffer_drop_mv delay_drop_mv pad_cm_v buffer_ma delay_ma bias_ma

* dc sweep over the pam4 range
dc Vdiff -0.5 0.5 0.005
let pad = v(padp)-v(padn)
let mid = v(bp)-v(bn)
let out = v(op)-v(on)
let k = 0
foreach level -0.1725 -0.0575 0.0575 0.1725
  meas dc mid$&k find mid when pad=$level
  meas dc out$&k find out when pad=$level
  let k = k + 1
end
compose steps values out1-out0 out2-out1 out3-out2
let path_level_ratio = vecmin(steps)/vecmax(steps)
let path_gain = (out3-out0)/0.345
let buffer_gain = (mid3-mid0)/0.345
let delay_gain = (out3-out0)/(mid3-mid0)
let path_outer_mv = 500*(out3-out0)
let buffer_outer_mv = 500*(mid3-mid0)
print path_gain buffer_gain delay_gain path_level_ratio path_outer_mv buffer_outer_mv

* ac response
op
ac dec 50 10Meg 40G
let hpath = (v(op)-v(on))/(v(padp)-v(padn))
let gpath = db(hpath)
meas ac path_dc_db find gpath at=10e6
meas ac path_4g_db find gpath at=4e9
let path_peaking_db = path_4g_db - path_dc_db
meas ac path_8g_db find gpath at=8e9
meas ac path_peak_db max gpath
print path_peaking_db
wrdata rx_data_gain.txt gpath
.endc
.end
