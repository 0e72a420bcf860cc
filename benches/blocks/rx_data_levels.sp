rx data path PAM4 levels
.include header.spice
.param wire=1
.option noopiter
.include ../../circuits/rx_termination.sp
.include ../../circuits/rx_data_buffer.sp
.include ../../circuits/rx_delay_match.sp

* source level that puts a pad at v with the pair difference vd across the termination
.func src(v,vd) {v - (vdd - v)/rfactor + 0.005*vd/rfactor}

* pad differentials of the four levels
.param d0=-0.1725 d1=-0.0575 d2=0.0575 d3=0.1725

Vss vss 0 0

* one chain at each end of the input common-mode range
.subckt chain vdd vss vcm=0.59 trim=1
Vsp srcp 0 pwl(0 {src(vcm+d0/2,d0)} 2n {src(vcm+d0/2,d0)} 2.02n {src(vcm+d1/2,d1)} 4n {src(vcm+d1/2,d1)}
+ 4.02n {src(vcm+d2/2,d2)} 6n {src(vcm+d2/2,d2)} 6.02n {src(vcm+d3/2,d3)})
Vsn srcn 0 pwl(0 {src(vcm-d0/2,d0)} 2n {src(vcm-d0/2,d0)} 2.02n {src(vcm-d1/2,d1)} 4n {src(vcm-d1/2,d1)}
+ 4.02n {src(vcm-d2/2,d2)} 6n {src(vcm-d2/2,d2)} 6.02n {src(vcm-d3/2,d3)})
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

Vlow vddl 0 {vdd}
Vhigh vddh 0 {vdd}
Xlow vddl vss chain vcm=0.55
Xhigh vddh vss chain vcm=0.62

.control
tran 2p 8n
let inl = v(xlow.padp)-v(xlow.padn)
let bufl = v(xlow.bp)-v(xlow.bn)
let outl = v(xlow.op)-v(xlow.on)
let inh = v(xhigh.padp)-v(xhigh.padn)
let bufh = v(xhigh.bp)-v(xhigh.bn)
let outh = v(xhigh.op)-v(xhigh.on)
let cmol = (v(xlow.op)+v(xlow.on))/2
let cmoh = (v(xhigh.op)+v(xhigh.on))/2
let cmbl = (v(xlow.bp)+v(xlow.bn))/2
let cmbh = (v(xhigh.bp)+v(xhigh.bn))/2
foreach chain l h
  foreach node in buf out
    meas tran {$node}{$chain}0 find {$node}{$chain} at=1.9n
    meas tran {$node}{$chain}1 find {$node}{$chain} at=3.9n
    meas tran {$node}{$chain}2 find {$node}{$chain} at=5.9n
    meas tran {$node}{$chain}3 find {$node}{$chain} at=7.9n
  end
  meas tran out_cm_{$chain}_v find cmo{$chain} at=1.9n
  meas tran buf_cm_{$chain}_v find cmb{$chain} at=1.9n
end
foreach chain l h
  foreach node in in buf out
    compose steps values {$node}{$chain}1-{$node}{$chain}0 {$node}{$chain}2-{$node}{$chain}1 {$node}{$chain}3-{$node}{$chain}2
    let {$node}_ratio_{$chain} = vecmin(steps)/vecmax(steps)
    print {$node}_ratio_{$chain}
  end
  let out_outer_mv_{$chain} = 500*(out{$chain}3-out{$chain}0)
  print out_outer_mv_{$chain}
end
let i_chain_low_ma = -1e3*i(Vlow)
.endc
.end
