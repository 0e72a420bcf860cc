rx data path AC response
.include header.spice
.param wire=1
.option noopiter
.include ../../circuits/rx_termination.sp
.include ../../circuits/rx_data_buffer.sp
.include ../../circuits/rx_delay_match.sp

* pad common mode and source level that gives it through 50 ohm legs
.param vcm=0.59
.param vsrc={(vcm*(50+50*rfactor)-50*vdd)/(50*rfactor)}

* supplies, one a block
Vterm vddt 0 {vdd}
Vbuf vddb 0 {vdd}
Vdly vddd 0 {vdd}
Vss vss 0 0

* differential source through 50 ohm a leg
Vsp srcp 0 dc {vsrc} ac 0.5
Vsn srcn 0 dc {vsrc} ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 150f
Cpadn padn 0 150f

* bias references
Ibuf vddb nbb 100u
Idly vddd nbd 100u

Xterm vddt padp padn cm rx_termination
Xbuf vddb vss padp padn nbb bp bn rx_data_buffer
Xdly vddd vss bp bn nbd op on rx_delay_match trim=1

* six slicer inputs on each output
Clp op 0 6f
Cln on 0 6f

.control
op
print v(padp) v(cm) v(bp) v(op)
let i_buf_ma = -i(Vbuf)*1e3
let i_dly_ma = -i(Vdly)*1e3
print i_buf_ma i_dly_ma
ac dec 100 10Meg 50G
let hbuf = (v(bp)-v(bn))/(v(padp)-v(padn))
let hdly = (v(op)-v(on))/(v(bp)-v(bn))
let hchain = (v(op)-v(on))/(v(padp)-v(padn))
let gbuf = db(hbuf)
let gdly = db(hdly)
let gchain = db(hchain)
meas ac buf_dc_db find gbuf at=10e6
meas ac buf_4g_db find gbuf at=4e9
meas ac buf_peak_db max gbuf
let buf_peaking_db = buf_4g_db - buf_dc_db
print buf_peaking_db
meas ac chain_dc_db find gchain at=10e6
meas ac chain_4g_db find gchain at=4e9
let chain_peaking_db = chain_4g_db - chain_dc_db
print chain_peaking_db
meas ac dly_dc_db find gdly at=10e6
let dly_3db = dly_dc_db - 3
meas ac dly_bw_hz when gdly=$&dly_3db fall=1
let chain_3db = chain_dc_db - 3
meas ac chain_bw_hz when gchain=$&chain_3db fall=last
wrdata rx_data_ac.txt gbuf gdly gchain
.endc
.end
