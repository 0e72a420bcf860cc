* behavioural receiver termination
.subckt rx_termination vdd inp inn cm
Rp vdd inp {50*rfactor}
Rn vdd inn {50*rfactor}
Rcp inp cm {5k*rfactor}
Rcn inn cm {5k*rfactor}
.ends rx_termination
