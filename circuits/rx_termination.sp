* rx_termination, receiver pad load
.subckt rx_termination vdd inp inn cm

* pad terminations
Rtp vdd inp {50*rfactor}
Rtn vdd inn {50*rfactor}

* common-mode divider, 100x the termination so the pair stays at 100 ohm within 2 %
Rcp inp cm {5k*rfactor}
Rcn inn cm {5k*rfactor}

Cw_cm cm 0 {0.15f*wire*cfactor}

.ends rx_termination
