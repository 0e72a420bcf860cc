rx data path PAM4 step delay
.include header.spice
.param wire=1
.option noopiter
.include ../../circuits/rx_termination.sp
.include ../../circuits/rx_data_buffer.sp
.include ../../circuits/rx_delay_match.sp

* source level that puts a pad at v with the pair difference vd across the termination
.func src(v,vd) {v - (vdd - v)/rfactor + 0.005*vd/rfactor}
.param vcm=0.59 d0=-0.1725 d3=0.1725


* one chain for each trim setting, level 0 to 3 at 1 ns and back at 2 ns
.subckt chain vdd vss trim=1
Vsp srcp 0 pwl(0 {src(vcm+d0/2,d0)} 1n {src(vcm+d0/2,d0)} 1.02n {src(vcm+d3/2,d3)}
+ 2n {src(vcm+d3/2,d3)} 2.02n {src(vcm+d0/2,d0)})
Vsn srcn 0 pwl(0 {src(vcm-d0/2,d0)} 1n {src(vcm-d0/2,d0)} 1.02n {src(vcm-d3/2,d3)}
+ 2n {src(vcm-d3/2,d3)} 2.02n {src(vcm-d0/2,d0)})
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 150f
Cpadn padn 0 150f
Ibuf vdd nbb 100u
Idly vdd nbd 100u
Xterm vdd padp padn cm rx_termination
Xbuf vdd vss padp padn nbb bp bn rx_data_buffer
Xdly vdd vss bp bn nbd op on rx_delay_match trim={trim}
Clp op 0 6f
Cln on 0 6f
.ends chain

Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
X0 vdd0 0 chain trim=0
X1 vdd1 0 chain trim=1
X2 vdd2 0 chain trim=2

.control
tran 0.5p 3n
foreach k 0 1 2
  let in{$k} = v(x{$k}.padp)-v(x{$k}.padn)
  let buf{$k} = v(x{$k}.bp)-v(x{$k}.bn)
  let out{$k} = v(x{$k}.op)-v(x{$k}.on)
  meas tran tin_r{$k} when in{$k}=0 rise=1
  meas tran tbuf_r{$k} when buf{$k}=0 rise=1
  meas tran tout_r{$k} when out{$k}=0 rise=1
  meas tran tin_f{$k} when in{$k}=0 fall=1
  meas tran tbuf_f{$k} when buf{$k}=0 fall=1
  meas tran tout_f{$k} when out{$k}=0 fall=1
  let buf_delay_ps_trim{$k} = 1e12*(tbuf_r{$k}-tin_r{$k}+tbuf_f{$k}-tin_f{$k})/2
  let path_delay_ps_trim{$k} = 1e12*(tout_r{$k}-tin_r{$k}+tout_f{$k}-tin_f{$k})/2
  let rise_fall_skew_ps_trim{$k} = 1e12*(tout_r{$k}-tin_r{$k}-tout_f{$k}+tin_f{$k})
  print buf_delay_ps_trim{$k} path_delay_ps_trim{$k} rise_fall_skew_ps_trim{$k}
end
let trim_range_ps = path_delay_ps_trim2 - path_delay_ps_trim0
print trim_range_ps
wrdata rx_data_step.txt in1 buf1 out0 out1 out2
.endc
.end
