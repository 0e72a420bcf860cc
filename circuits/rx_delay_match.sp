* rx_delay_match, trimmed CML delay
.subckt rx_delay_match vdd vss inp inn nbias outp outn trim=1

* split tails, 200 uA a side, the clock buffer's stage current
Ntp sp nbias vss vss nmos_lvt l=20n nfin=40
Ntn sn nbias vss vss nmos_lvt l=20n nfin=40

* input pair, as in the clock buffer's stages
Ninp outn inp sp vss nmos_lvt l=20n nfin=120 $ as the clock buffer's later stages
Ninn outp inn sn vss nmos_lvt l=20n nfin=120

* degeneration for linearity over the PAM4 swing
Rs sp sn {2k*rfactor}

* loads, as in the clock buffer's stages
Rlp vdd outp {1.2k*rfactor}
Rln vdd outn {1.2k*rfactor}

* trimmed load
Ctp outp vss {trim*8f*cfactor}
Ctn outn vss {trim*8f*cfactor}

* wire loads
Cw_sp sp vss {0.15f*wire*cfactor}
Cw_sn sn vss {0.15f*wire*cfactor}
Cw_outp outp vss {0.15f*wire*cfactor}
Cw_outn outn vss {0.15f*wire*cfactor}

.ends rx_delay_match
