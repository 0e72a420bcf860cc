* two small cells for the driver bench's device reader
.subckt tx_bias vdd vss iref nbias
Nref_top iref iref ref_mid vss nmos_lvt nfin=8 l=20n
Nref_bot ref_mid iref vss vss nmos_lvt nfin=2 l=20n
Rload vdd nbias {400*rfactor}
.ends tx_bias
.subckt tx_driver vdd vss a
Nsw a vdd vss vss nmos_lvt nfin=448 l=20n
.ends tx_driver
.subckt tx_broken vdd vss a
Nsw a vdd vss vss nmos_lvt l=20n
.ends tx_broken
