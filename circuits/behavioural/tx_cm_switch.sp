* behavioural common-mode switch
.subckt tx_cm_switch vdd vss c4p c4n nbias ownp ownn partp partn
Bop ownp vss I = 0.75m*(0.5+0.5*tanh(20*(v(c4p)-v(c4n))))
Bon ownn vss I = 0.75m*(0.5+0.5*tanh(20*(v(c4p)-v(c4n))))
Bpp partp vss I = 0.75m*(0.5-0.5*tanh(20*(v(c4p)-v(c4n))))
Bpn partn vss I = 0.75m*(0.5-0.5*tanh(20*(v(c4p)-v(c4n))))
.ends tx_cm_switch
