* rx_data_buffer, CTLE stage
.subckt rx_data_buffer vdd vss inp inn nbias outp outn

* input divider to 0.8 of the pad voltage
* The pads sit at 0.843 vdd, which left the pair's drains in triode at the outer levels hot and at low
* supply. The divider takes the gates about 110 mV lower. C1 lifts the division to about 0.92 above
* 2 GHz, which adds about 1 dB to the CTLE's own peaking.
R1p inp gp {1.1k*rfactor}
R2p gp vss {4.4k*rfactor} $ 5.5 kohm a side to ground leaves the pair at 98.2 ohm
C1p inp gp {91f*cfactor} $ R1*C1 of 100 ps, a zero near 1.6 GHz
R1n inn gn {1.1k*rfactor}
R2n gn vss {4.4k*rfactor}
C1n inn gn {91f*cfactor}

* split tails, 0.6 mA a side from the rx_bias line
Ntp sp nbias vss vss nmos_lvt l=20n nfin=120 $ 12x the replica tail
Ntn sn nbias vss vss nmos_lvt l=20n nfin=120

* input pair
Ninp outn gp sp vss nmos_lvt l=20n nfin=240 $ 2.5 uA a fin for gm/Id near 19, so gm*Rs/2 is above 3
Ninn outp gn sn vss nmos_lvt l=20n nfin=240

* source degeneration sets the low-frequency gain, zero near 2.3 GHz
Rs sp sn {590*rfactor}
Cs sp sn {117f*cfactor}

* loads, about 225 mV of drop at tt
Rlp vdd outp {380*rfactor} $ gain of 0.86 from the pads, the divider's 0.8 included
Rln vdd outn {380*rfactor}

* wire loads
Cw_gp gp vss {0.15f*wire*cfactor}
Cw_gn gn vss {0.15f*wire*cfactor}
Cw_sp sp vss {0.15f*wire*cfactor}
Cw_sn sn vss {0.15f*wire*cfactor}
Cw_outp outp vss {0.15f*wire*cfactor}
Cw_outn outn vss {0.15f*wire*cfactor}

.ends rx_data_buffer
