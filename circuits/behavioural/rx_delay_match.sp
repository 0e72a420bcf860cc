* behavioural delay match
.subckt rx_delay_match vdd vss inp inn nbias outp outn trim=1
Rref nbias vss 4k
Ein x vss inp inn 1
Tdelay x vss y vss Z0=1k TD={20p+10p*(trim-1)} rel=10
Ry y vss 1k
Bp outp vss V = 0.5+0.5*v(y)
Bn outn vss V = 0.5-0.5*v(y)
.ends rx_delay_match
