* PAM4 segmented output driver
.subckt tx_driver vdd vss t1p t1n t2p t2n t3p t3n
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ nbias padp padn

* filter the bias locally
* Every tail gate of the three segments hangs here, so the filter keeps their drain kickback
* off the shared nbias line of the pair.
Rbias nbias bias {1k*rfactor}
Cbias bias vss {0.5p*cfactor}

* segment 1 predriver
Rpre1_p vdd gp1 {1.1k*rfactor} $ about 0.34 V swing at 0.31 mA, tt
Rpre1_n vdd gn1 {1.1k*rfactor}
Npre1_p gp1 t1p pre1 vss nmos_lvt nfin=16 l=20n $ input pair limit
Npre1_n gn1 t1n pre1 vss nmos_lvt nfin=16 l=20n
Npretail1_a pre1 bias pretail1 vss nmos_lvt nfin=32 l=20n $ sized up for the low tail headroom
Npretail1_b pretail1 bias vss vss nmos_lvt nfin=32 l=20n

* segment 1 output switch
* gn1 is high while t1 is high, so the current then goes to padn.
Nsw1_n padn gn1 tail1 vss nmos_lvt nfin=192 l=20n $ sized for a 0.39 V pad at full trim, ss_cold
Nsw1_p padp gp1 tail1 vss nmos_lvt nfin=192 l=20n

* segment 1 fixed tail, 0.84 I
Nfix1_a tail1 bias fix1 vss nmos_lvt nfin=166 l=20n $ trimmed to 2.3 mA at code 32, tt
Nfix1_b fix1 bias vss vss nmos_lvt nfin=166 l=20n

* segment 1 unary decode
Nor1_p1 or1_mid trim1_5 vdd vdd pmos_lvt nfin=2 l=20n
Nor1_p2 nor1 trim1_4 or1_mid vdd pmos_lvt nfin=2 l=20n
Nor1_n1 nor1 trim1_5 vss vss nmos_lvt nfin=1 l=20n
Nor1_n2 nor1 trim1_4 vss vss nmos_lvt nfin=1 l=20n
Nor1_ip en1_u1 nor1 vdd vdd pmos_lvt nfin=2 l=20n
Nor1_in en1_u1 nor1 vss vss nmos_lvt nfin=1 l=20n
Nand1_p1 nand1 trim1_5 vdd vdd pmos_lvt nfin=1 l=20n
Nand1_p2 nand1 trim1_4 vdd vdd pmos_lvt nfin=1 l=20n
Nand1_n1 nand1 trim1_5 and1_mid vss nmos_lvt nfin=2 l=20n
Nand1_n2 and1_mid trim1_4 vss vss nmos_lvt nfin=2 l=20n
Nand1_ip en1_u3 nand1 vdd vdd pmos_lvt nfin=2 l=20n
Nand1_in en1_u3 nand1 vss vss nmos_lvt nfin=1 l=20n

* segment 1 trim cells, 11-high stacks of 5 fins a LSB
* Each enable switch is as wide as its cell, so its drop stays small next to the tail voltage.
Nen1_u1 tail1 en1_u1 c1u1_0 vss nmos_lvt nfin=80 l=20n
Nc1u1_0 c1u1_0 bias c1u1_1 vss nmos_lvt nfin=80 l=20n
Nc1u1_1 c1u1_1 bias c1u1_2 vss nmos_lvt nfin=80 l=20n
Nc1u1_2 c1u1_2 bias c1u1_3 vss nmos_lvt nfin=80 l=20n
Nc1u1_3 c1u1_3 bias c1u1_4 vss nmos_lvt nfin=80 l=20n
Nc1u1_4 c1u1_4 bias c1u1_5 vss nmos_lvt nfin=80 l=20n
Nc1u1_5 c1u1_5 bias c1u1_6 vss nmos_lvt nfin=80 l=20n
Nc1u1_6 c1u1_6 bias c1u1_7 vss nmos_lvt nfin=80 l=20n
Nc1u1_7 c1u1_7 bias c1u1_8 vss nmos_lvt nfin=80 l=20n
Nc1u1_8 c1u1_8 bias c1u1_9 vss nmos_lvt nfin=80 l=20n
Nc1u1_9 c1u1_9 bias c1u1_10 vss nmos_lvt nfin=80 l=20n
Nc1u1_10 c1u1_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen1_u2 tail1 trim1_5 c1u2_0 vss nmos_lvt nfin=80 l=20n
Nc1u2_0 c1u2_0 bias c1u2_1 vss nmos_lvt nfin=80 l=20n
Nc1u2_1 c1u2_1 bias c1u2_2 vss nmos_lvt nfin=80 l=20n
Nc1u2_2 c1u2_2 bias c1u2_3 vss nmos_lvt nfin=80 l=20n
Nc1u2_3 c1u2_3 bias c1u2_4 vss nmos_lvt nfin=80 l=20n
Nc1u2_4 c1u2_4 bias c1u2_5 vss nmos_lvt nfin=80 l=20n
Nc1u2_5 c1u2_5 bias c1u2_6 vss nmos_lvt nfin=80 l=20n
Nc1u2_6 c1u2_6 bias c1u2_7 vss nmos_lvt nfin=80 l=20n
Nc1u2_7 c1u2_7 bias c1u2_8 vss nmos_lvt nfin=80 l=20n
Nc1u2_8 c1u2_8 bias c1u2_9 vss nmos_lvt nfin=80 l=20n
Nc1u2_9 c1u2_9 bias c1u2_10 vss nmos_lvt nfin=80 l=20n
Nc1u2_10 c1u2_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen1_u3 tail1 en1_u3 c1u3_0 vss nmos_lvt nfin=80 l=20n
Nc1u3_0 c1u3_0 bias c1u3_1 vss nmos_lvt nfin=80 l=20n
Nc1u3_1 c1u3_1 bias c1u3_2 vss nmos_lvt nfin=80 l=20n
Nc1u3_2 c1u3_2 bias c1u3_3 vss nmos_lvt nfin=80 l=20n
Nc1u3_3 c1u3_3 bias c1u3_4 vss nmos_lvt nfin=80 l=20n
Nc1u3_4 c1u3_4 bias c1u3_5 vss nmos_lvt nfin=80 l=20n
Nc1u3_5 c1u3_5 bias c1u3_6 vss nmos_lvt nfin=80 l=20n
Nc1u3_6 c1u3_6 bias c1u3_7 vss nmos_lvt nfin=80 l=20n
Nc1u3_7 c1u3_7 bias c1u3_8 vss nmos_lvt nfin=80 l=20n
Nc1u3_8 c1u3_8 bias c1u3_9 vss nmos_lvt nfin=80 l=20n
Nc1u3_9 c1u3_9 bias c1u3_10 vss nmos_lvt nfin=80 l=20n
Nc1u3_10 c1u3_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen1_b3 tail1 trim1_3 c1b3_0 vss nmos_lvt nfin=40 l=20n
Nc1b3_0 c1b3_0 bias c1b3_1 vss nmos_lvt nfin=40 l=20n
Nc1b3_1 c1b3_1 bias c1b3_2 vss nmos_lvt nfin=40 l=20n
Nc1b3_2 c1b3_2 bias c1b3_3 vss nmos_lvt nfin=40 l=20n
Nc1b3_3 c1b3_3 bias c1b3_4 vss nmos_lvt nfin=40 l=20n
Nc1b3_4 c1b3_4 bias c1b3_5 vss nmos_lvt nfin=40 l=20n
Nc1b3_5 c1b3_5 bias c1b3_6 vss nmos_lvt nfin=40 l=20n
Nc1b3_6 c1b3_6 bias c1b3_7 vss nmos_lvt nfin=40 l=20n
Nc1b3_7 c1b3_7 bias c1b3_8 vss nmos_lvt nfin=40 l=20n
Nc1b3_8 c1b3_8 bias c1b3_9 vss nmos_lvt nfin=40 l=20n
Nc1b3_9 c1b3_9 bias c1b3_10 vss nmos_lvt nfin=40 l=20n
Nc1b3_10 c1b3_10 bias vss vss nmos_lvt nfin=40 l=20n
Nen1_b2 tail1 trim1_2 c1b2_0 vss nmos_lvt nfin=20 l=20n
Nc1b2_0 c1b2_0 bias c1b2_1 vss nmos_lvt nfin=20 l=20n
Nc1b2_1 c1b2_1 bias c1b2_2 vss nmos_lvt nfin=20 l=20n
Nc1b2_2 c1b2_2 bias c1b2_3 vss nmos_lvt nfin=20 l=20n
Nc1b2_3 c1b2_3 bias c1b2_4 vss nmos_lvt nfin=20 l=20n
Nc1b2_4 c1b2_4 bias c1b2_5 vss nmos_lvt nfin=20 l=20n
Nc1b2_5 c1b2_5 bias c1b2_6 vss nmos_lvt nfin=20 l=20n
Nc1b2_6 c1b2_6 bias c1b2_7 vss nmos_lvt nfin=20 l=20n
Nc1b2_7 c1b2_7 bias c1b2_8 vss nmos_lvt nfin=20 l=20n
Nc1b2_8 c1b2_8 bias c1b2_9 vss nmos_lvt nfin=20 l=20n
Nc1b2_9 c1b2_9 bias c1b2_10 vss nmos_lvt nfin=20 l=20n
Nc1b2_10 c1b2_10 bias vss vss nmos_lvt nfin=20 l=20n
Nen1_b1 tail1 trim1_1 c1b1_0 vss nmos_lvt nfin=10 l=20n
Nc1b1_0 c1b1_0 bias c1b1_1 vss nmos_lvt nfin=10 l=20n
Nc1b1_1 c1b1_1 bias c1b1_2 vss nmos_lvt nfin=10 l=20n
Nc1b1_2 c1b1_2 bias c1b1_3 vss nmos_lvt nfin=10 l=20n
Nc1b1_3 c1b1_3 bias c1b1_4 vss nmos_lvt nfin=10 l=20n
Nc1b1_4 c1b1_4 bias c1b1_5 vss nmos_lvt nfin=10 l=20n
Nc1b1_5 c1b1_5 bias c1b1_6 vss nmos_lvt nfin=10 l=20n
Nc1b1_6 c1b1_6 bias c1b1_7 vss nmos_lvt nfin=10 l=20n
Nc1b1_7 c1b1_7 bias c1b1_8 vss nmos_lvt nfin=10 l=20n
Nc1b1_8 c1b1_8 bias c1b1_9 vss nmos_lvt nfin=10 l=20n
Nc1b1_9 c1b1_9 bias c1b1_10 vss nmos_lvt nfin=10 l=20n
Nc1b1_10 c1b1_10 bias vss vss nmos_lvt nfin=10 l=20n
Nen1_b0 tail1 trim1_0 c1b0_0 vss nmos_lvt nfin=5 l=20n
Nc1b0_0 c1b0_0 bias c1b0_1 vss nmos_lvt nfin=5 l=20n
Nc1b0_1 c1b0_1 bias c1b0_2 vss nmos_lvt nfin=5 l=20n
Nc1b0_2 c1b0_2 bias c1b0_3 vss nmos_lvt nfin=5 l=20n
Nc1b0_3 c1b0_3 bias c1b0_4 vss nmos_lvt nfin=5 l=20n
Nc1b0_4 c1b0_4 bias c1b0_5 vss nmos_lvt nfin=5 l=20n
Nc1b0_5 c1b0_5 bias c1b0_6 vss nmos_lvt nfin=5 l=20n
Nc1b0_6 c1b0_6 bias c1b0_7 vss nmos_lvt nfin=5 l=20n
Nc1b0_7 c1b0_7 bias c1b0_8 vss nmos_lvt nfin=5 l=20n
Nc1b0_8 c1b0_8 bias c1b0_9 vss nmos_lvt nfin=5 l=20n
Nc1b0_9 c1b0_9 bias c1b0_10 vss nmos_lvt nfin=5 l=20n
Nc1b0_10 c1b0_10 bias vss vss nmos_lvt nfin=5 l=20n

* segment 2 predriver
Rpre2_p vdd gp2 {1.1k*rfactor} $ about 0.34 V swing at 0.31 mA, tt
Rpre2_n vdd gn2 {1.1k*rfactor}
Npre2_p gp2 t2p pre2 vss nmos_lvt nfin=16 l=20n $ input pair limit
Npre2_n gn2 t2n pre2 vss nmos_lvt nfin=16 l=20n
Npretail2_a pre2 bias pretail2 vss nmos_lvt nfin=32 l=20n $ sized up for the low tail headroom
Npretail2_b pretail2 bias vss vss nmos_lvt nfin=32 l=20n

* segment 2 output switch
* gn2 is high while t2 is high, so the current then goes to padn.
Nsw2_n padn gn2 tail2 vss nmos_lvt nfin=192 l=20n $ sized for a 0.39 V pad at full trim, ss_cold
Nsw2_p padp gp2 tail2 vss nmos_lvt nfin=192 l=20n

* segment 2 fixed tail, 0.84 I
Nfix2_a tail2 bias fix2 vss nmos_lvt nfin=166 l=20n $ trimmed to 2.3 mA at code 32, tt
Nfix2_b fix2 bias vss vss nmos_lvt nfin=166 l=20n

* segment 2 unary decode
Nor2_p1 or2_mid trim2_5 vdd vdd pmos_lvt nfin=2 l=20n
Nor2_p2 nor2 trim2_4 or2_mid vdd pmos_lvt nfin=2 l=20n
Nor2_n1 nor2 trim2_5 vss vss nmos_lvt nfin=1 l=20n
Nor2_n2 nor2 trim2_4 vss vss nmos_lvt nfin=1 l=20n
Nor2_ip en2_u1 nor2 vdd vdd pmos_lvt nfin=2 l=20n
Nor2_in en2_u1 nor2 vss vss nmos_lvt nfin=1 l=20n
Nand2_p1 nand2 trim2_5 vdd vdd pmos_lvt nfin=1 l=20n
Nand2_p2 nand2 trim2_4 vdd vdd pmos_lvt nfin=1 l=20n
Nand2_n1 nand2 trim2_5 and2_mid vss nmos_lvt nfin=2 l=20n
Nand2_n2 and2_mid trim2_4 vss vss nmos_lvt nfin=2 l=20n
Nand2_ip en2_u3 nand2 vdd vdd pmos_lvt nfin=2 l=20n
Nand2_in en2_u3 nand2 vss vss nmos_lvt nfin=1 l=20n

* segment 2 trim cells, 11-high stacks of 5 fins a LSB
* Each enable switch is as wide as its cell, so its drop stays small next to the tail voltage.
Nen2_u1 tail2 en2_u1 c2u1_0 vss nmos_lvt nfin=80 l=20n
Nc2u1_0 c2u1_0 bias c2u1_1 vss nmos_lvt nfin=80 l=20n
Nc2u1_1 c2u1_1 bias c2u1_2 vss nmos_lvt nfin=80 l=20n
Nc2u1_2 c2u1_2 bias c2u1_3 vss nmos_lvt nfin=80 l=20n
Nc2u1_3 c2u1_3 bias c2u1_4 vss nmos_lvt nfin=80 l=20n
Nc2u1_4 c2u1_4 bias c2u1_5 vss nmos_lvt nfin=80 l=20n
Nc2u1_5 c2u1_5 bias c2u1_6 vss nmos_lvt nfin=80 l=20n
Nc2u1_6 c2u1_6 bias c2u1_7 vss nmos_lvt nfin=80 l=20n
Nc2u1_7 c2u1_7 bias c2u1_8 vss nmos_lvt nfin=80 l=20n
Nc2u1_8 c2u1_8 bias c2u1_9 vss nmos_lvt nfin=80 l=20n
Nc2u1_9 c2u1_9 bias c2u1_10 vss nmos_lvt nfin=80 l=20n
Nc2u1_10 c2u1_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen2_u2 tail2 trim2_5 c2u2_0 vss nmos_lvt nfin=80 l=20n
Nc2u2_0 c2u2_0 bias c2u2_1 vss nmos_lvt nfin=80 l=20n
Nc2u2_1 c2u2_1 bias c2u2_2 vss nmos_lvt nfin=80 l=20n
Nc2u2_2 c2u2_2 bias c2u2_3 vss nmos_lvt nfin=80 l=20n
Nc2u2_3 c2u2_3 bias c2u2_4 vss nmos_lvt nfin=80 l=20n
Nc2u2_4 c2u2_4 bias c2u2_5 vss nmos_lvt nfin=80 l=20n
Nc2u2_5 c2u2_5 bias c2u2_6 vss nmos_lvt nfin=80 l=20n
Nc2u2_6 c2u2_6 bias c2u2_7 vss nmos_lvt nfin=80 l=20n
Nc2u2_7 c2u2_7 bias c2u2_8 vss nmos_lvt nfin=80 l=20n
Nc2u2_8 c2u2_8 bias c2u2_9 vss nmos_lvt nfin=80 l=20n
Nc2u2_9 c2u2_9 bias c2u2_10 vss nmos_lvt nfin=80 l=20n
Nc2u2_10 c2u2_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen2_u3 tail2 en2_u3 c2u3_0 vss nmos_lvt nfin=80 l=20n
Nc2u3_0 c2u3_0 bias c2u3_1 vss nmos_lvt nfin=80 l=20n
Nc2u3_1 c2u3_1 bias c2u3_2 vss nmos_lvt nfin=80 l=20n
Nc2u3_2 c2u3_2 bias c2u3_3 vss nmos_lvt nfin=80 l=20n
Nc2u3_3 c2u3_3 bias c2u3_4 vss nmos_lvt nfin=80 l=20n
Nc2u3_4 c2u3_4 bias c2u3_5 vss nmos_lvt nfin=80 l=20n
Nc2u3_5 c2u3_5 bias c2u3_6 vss nmos_lvt nfin=80 l=20n
Nc2u3_6 c2u3_6 bias c2u3_7 vss nmos_lvt nfin=80 l=20n
Nc2u3_7 c2u3_7 bias c2u3_8 vss nmos_lvt nfin=80 l=20n
Nc2u3_8 c2u3_8 bias c2u3_9 vss nmos_lvt nfin=80 l=20n
Nc2u3_9 c2u3_9 bias c2u3_10 vss nmos_lvt nfin=80 l=20n
Nc2u3_10 c2u3_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen2_b3 tail2 trim2_3 c2b3_0 vss nmos_lvt nfin=40 l=20n
Nc2b3_0 c2b3_0 bias c2b3_1 vss nmos_lvt nfin=40 l=20n
Nc2b3_1 c2b3_1 bias c2b3_2 vss nmos_lvt nfin=40 l=20n
Nc2b3_2 c2b3_2 bias c2b3_3 vss nmos_lvt nfin=40 l=20n
Nc2b3_3 c2b3_3 bias c2b3_4 vss nmos_lvt nfin=40 l=20n
Nc2b3_4 c2b3_4 bias c2b3_5 vss nmos_lvt nfin=40 l=20n
Nc2b3_5 c2b3_5 bias c2b3_6 vss nmos_lvt nfin=40 l=20n
Nc2b3_6 c2b3_6 bias c2b3_7 vss nmos_lvt nfin=40 l=20n
Nc2b3_7 c2b3_7 bias c2b3_8 vss nmos_lvt nfin=40 l=20n
Nc2b3_8 c2b3_8 bias c2b3_9 vss nmos_lvt nfin=40 l=20n
Nc2b3_9 c2b3_9 bias c2b3_10 vss nmos_lvt nfin=40 l=20n
Nc2b3_10 c2b3_10 bias vss vss nmos_lvt nfin=40 l=20n
Nen2_b2 tail2 trim2_2 c2b2_0 vss nmos_lvt nfin=20 l=20n
Nc2b2_0 c2b2_0 bias c2b2_1 vss nmos_lvt nfin=20 l=20n
Nc2b2_1 c2b2_1 bias c2b2_2 vss nmos_lvt nfin=20 l=20n
Nc2b2_2 c2b2_2 bias c2b2_3 vss nmos_lvt nfin=20 l=20n
Nc2b2_3 c2b2_3 bias c2b2_4 vss nmos_lvt nfin=20 l=20n
Nc2b2_4 c2b2_4 bias c2b2_5 vss nmos_lvt nfin=20 l=20n
Nc2b2_5 c2b2_5 bias c2b2_6 vss nmos_lvt nfin=20 l=20n
Nc2b2_6 c2b2_6 bias c2b2_7 vss nmos_lvt nfin=20 l=20n
Nc2b2_7 c2b2_7 bias c2b2_8 vss nmos_lvt nfin=20 l=20n
Nc2b2_8 c2b2_8 bias c2b2_9 vss nmos_lvt nfin=20 l=20n
Nc2b2_9 c2b2_9 bias c2b2_10 vss nmos_lvt nfin=20 l=20n
Nc2b2_10 c2b2_10 bias vss vss nmos_lvt nfin=20 l=20n
Nen2_b1 tail2 trim2_1 c2b1_0 vss nmos_lvt nfin=10 l=20n
Nc2b1_0 c2b1_0 bias c2b1_1 vss nmos_lvt nfin=10 l=20n
Nc2b1_1 c2b1_1 bias c2b1_2 vss nmos_lvt nfin=10 l=20n
Nc2b1_2 c2b1_2 bias c2b1_3 vss nmos_lvt nfin=10 l=20n
Nc2b1_3 c2b1_3 bias c2b1_4 vss nmos_lvt nfin=10 l=20n
Nc2b1_4 c2b1_4 bias c2b1_5 vss nmos_lvt nfin=10 l=20n
Nc2b1_5 c2b1_5 bias c2b1_6 vss nmos_lvt nfin=10 l=20n
Nc2b1_6 c2b1_6 bias c2b1_7 vss nmos_lvt nfin=10 l=20n
Nc2b1_7 c2b1_7 bias c2b1_8 vss nmos_lvt nfin=10 l=20n
Nc2b1_8 c2b1_8 bias c2b1_9 vss nmos_lvt nfin=10 l=20n
Nc2b1_9 c2b1_9 bias c2b1_10 vss nmos_lvt nfin=10 l=20n
Nc2b1_10 c2b1_10 bias vss vss nmos_lvt nfin=10 l=20n
Nen2_b0 tail2 trim2_0 c2b0_0 vss nmos_lvt nfin=5 l=20n
Nc2b0_0 c2b0_0 bias c2b0_1 vss nmos_lvt nfin=5 l=20n
Nc2b0_1 c2b0_1 bias c2b0_2 vss nmos_lvt nfin=5 l=20n
Nc2b0_2 c2b0_2 bias c2b0_3 vss nmos_lvt nfin=5 l=20n
Nc2b0_3 c2b0_3 bias c2b0_4 vss nmos_lvt nfin=5 l=20n
Nc2b0_4 c2b0_4 bias c2b0_5 vss nmos_lvt nfin=5 l=20n
Nc2b0_5 c2b0_5 bias c2b0_6 vss nmos_lvt nfin=5 l=20n
Nc2b0_6 c2b0_6 bias c2b0_7 vss nmos_lvt nfin=5 l=20n
Nc2b0_7 c2b0_7 bias c2b0_8 vss nmos_lvt nfin=5 l=20n
Nc2b0_8 c2b0_8 bias c2b0_9 vss nmos_lvt nfin=5 l=20n
Nc2b0_9 c2b0_9 bias c2b0_10 vss nmos_lvt nfin=5 l=20n
Nc2b0_10 c2b0_10 bias vss vss nmos_lvt nfin=5 l=20n

* segment 3 predriver
Rpre3_p vdd gp3 {1.1k*rfactor} $ about 0.34 V swing at 0.31 mA, tt
Rpre3_n vdd gn3 {1.1k*rfactor}
Npre3_p gp3 t3p pre3 vss nmos_lvt nfin=16 l=20n $ input pair limit
Npre3_n gn3 t3n pre3 vss nmos_lvt nfin=16 l=20n
Npretail3_a pre3 bias pretail3 vss nmos_lvt nfin=32 l=20n $ sized up for the low tail headroom
Npretail3_b pretail3 bias vss vss nmos_lvt nfin=32 l=20n

* segment 3 output switch
* gn3 is high while t3 is high, so the current then goes to padn.
Nsw3_n padn gn3 tail3 vss nmos_lvt nfin=192 l=20n $ sized for a 0.39 V pad at full trim, ss_cold
Nsw3_p padp gp3 tail3 vss nmos_lvt nfin=192 l=20n

* segment 3 fixed tail, 0.84 I
Nfix3_a tail3 bias fix3 vss nmos_lvt nfin=166 l=20n $ trimmed to 2.3 mA at code 32, tt
Nfix3_b fix3 bias vss vss nmos_lvt nfin=166 l=20n

* segment 3 unary decode
Nor3_p1 or3_mid trim3_5 vdd vdd pmos_lvt nfin=2 l=20n
Nor3_p2 nor3 trim3_4 or3_mid vdd pmos_lvt nfin=2 l=20n
Nor3_n1 nor3 trim3_5 vss vss nmos_lvt nfin=1 l=20n
Nor3_n2 nor3 trim3_4 vss vss nmos_lvt nfin=1 l=20n
Nor3_ip en3_u1 nor3 vdd vdd pmos_lvt nfin=2 l=20n
Nor3_in en3_u1 nor3 vss vss nmos_lvt nfin=1 l=20n
Nand3_p1 nand3 trim3_5 vdd vdd pmos_lvt nfin=1 l=20n
Nand3_p2 nand3 trim3_4 vdd vdd pmos_lvt nfin=1 l=20n
Nand3_n1 nand3 trim3_5 and3_mid vss nmos_lvt nfin=2 l=20n
Nand3_n2 and3_mid trim3_4 vss vss nmos_lvt nfin=2 l=20n
Nand3_ip en3_u3 nand3 vdd vdd pmos_lvt nfin=2 l=20n
Nand3_in en3_u3 nand3 vss vss nmos_lvt nfin=1 l=20n

* segment 3 trim cells, 11-high stacks of 5 fins a LSB
* Each enable switch is as wide as its cell, so its drop stays small next to the tail voltage.
Nen3_u1 tail3 en3_u1 c3u1_0 vss nmos_lvt nfin=80 l=20n
Nc3u1_0 c3u1_0 bias c3u1_1 vss nmos_lvt nfin=80 l=20n
Nc3u1_1 c3u1_1 bias c3u1_2 vss nmos_lvt nfin=80 l=20n
Nc3u1_2 c3u1_2 bias c3u1_3 vss nmos_lvt nfin=80 l=20n
Nc3u1_3 c3u1_3 bias c3u1_4 vss nmos_lvt nfin=80 l=20n
Nc3u1_4 c3u1_4 bias c3u1_5 vss nmos_lvt nfin=80 l=20n
Nc3u1_5 c3u1_5 bias c3u1_6 vss nmos_lvt nfin=80 l=20n
Nc3u1_6 c3u1_6 bias c3u1_7 vss nmos_lvt nfin=80 l=20n
Nc3u1_7 c3u1_7 bias c3u1_8 vss nmos_lvt nfin=80 l=20n
Nc3u1_8 c3u1_8 bias c3u1_9 vss nmos_lvt nfin=80 l=20n
Nc3u1_9 c3u1_9 bias c3u1_10 vss nmos_lvt nfin=80 l=20n
Nc3u1_10 c3u1_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen3_u2 tail3 trim3_5 c3u2_0 vss nmos_lvt nfin=80 l=20n
Nc3u2_0 c3u2_0 bias c3u2_1 vss nmos_lvt nfin=80 l=20n
Nc3u2_1 c3u2_1 bias c3u2_2 vss nmos_lvt nfin=80 l=20n
Nc3u2_2 c3u2_2 bias c3u2_3 vss nmos_lvt nfin=80 l=20n
Nc3u2_3 c3u2_3 bias c3u2_4 vss nmos_lvt nfin=80 l=20n
Nc3u2_4 c3u2_4 bias c3u2_5 vss nmos_lvt nfin=80 l=20n
Nc3u2_5 c3u2_5 bias c3u2_6 vss nmos_lvt nfin=80 l=20n
Nc3u2_6 c3u2_6 bias c3u2_7 vss nmos_lvt nfin=80 l=20n
Nc3u2_7 c3u2_7 bias c3u2_8 vss nmos_lvt nfin=80 l=20n
Nc3u2_8 c3u2_8 bias c3u2_9 vss nmos_lvt nfin=80 l=20n
Nc3u2_9 c3u2_9 bias c3u2_10 vss nmos_lvt nfin=80 l=20n
Nc3u2_10 c3u2_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen3_u3 tail3 en3_u3 c3u3_0 vss nmos_lvt nfin=80 l=20n
Nc3u3_0 c3u3_0 bias c3u3_1 vss nmos_lvt nfin=80 l=20n
Nc3u3_1 c3u3_1 bias c3u3_2 vss nmos_lvt nfin=80 l=20n
Nc3u3_2 c3u3_2 bias c3u3_3 vss nmos_lvt nfin=80 l=20n
Nc3u3_3 c3u3_3 bias c3u3_4 vss nmos_lvt nfin=80 l=20n
Nc3u3_4 c3u3_4 bias c3u3_5 vss nmos_lvt nfin=80 l=20n
Nc3u3_5 c3u3_5 bias c3u3_6 vss nmos_lvt nfin=80 l=20n
Nc3u3_6 c3u3_6 bias c3u3_7 vss nmos_lvt nfin=80 l=20n
Nc3u3_7 c3u3_7 bias c3u3_8 vss nmos_lvt nfin=80 l=20n
Nc3u3_8 c3u3_8 bias c3u3_9 vss nmos_lvt nfin=80 l=20n
Nc3u3_9 c3u3_9 bias c3u3_10 vss nmos_lvt nfin=80 l=20n
Nc3u3_10 c3u3_10 bias vss vss nmos_lvt nfin=80 l=20n
Nen3_b3 tail3 trim3_3 c3b3_0 vss nmos_lvt nfin=40 l=20n
Nc3b3_0 c3b3_0 bias c3b3_1 vss nmos_lvt nfin=40 l=20n
Nc3b3_1 c3b3_1 bias c3b3_2 vss nmos_lvt nfin=40 l=20n
Nc3b3_2 c3b3_2 bias c3b3_3 vss nmos_lvt nfin=40 l=20n
Nc3b3_3 c3b3_3 bias c3b3_4 vss nmos_lvt nfin=40 l=20n
Nc3b3_4 c3b3_4 bias c3b3_5 vss nmos_lvt nfin=40 l=20n
Nc3b3_5 c3b3_5 bias c3b3_6 vss nmos_lvt nfin=40 l=20n
Nc3b3_6 c3b3_6 bias c3b3_7 vss nmos_lvt nfin=40 l=20n
Nc3b3_7 c3b3_7 bias c3b3_8 vss nmos_lvt nfin=40 l=20n
Nc3b3_8 c3b3_8 bias c3b3_9 vss nmos_lvt nfin=40 l=20n
Nc3b3_9 c3b3_9 bias c3b3_10 vss nmos_lvt nfin=40 l=20n
Nc3b3_10 c3b3_10 bias vss vss nmos_lvt nfin=40 l=20n
Nen3_b2 tail3 trim3_2 c3b2_0 vss nmos_lvt nfin=20 l=20n
Nc3b2_0 c3b2_0 bias c3b2_1 vss nmos_lvt nfin=20 l=20n
Nc3b2_1 c3b2_1 bias c3b2_2 vss nmos_lvt nfin=20 l=20n
Nc3b2_2 c3b2_2 bias c3b2_3 vss nmos_lvt nfin=20 l=20n
Nc3b2_3 c3b2_3 bias c3b2_4 vss nmos_lvt nfin=20 l=20n
Nc3b2_4 c3b2_4 bias c3b2_5 vss nmos_lvt nfin=20 l=20n
Nc3b2_5 c3b2_5 bias c3b2_6 vss nmos_lvt nfin=20 l=20n
Nc3b2_6 c3b2_6 bias c3b2_7 vss nmos_lvt nfin=20 l=20n
Nc3b2_7 c3b2_7 bias c3b2_8 vss nmos_lvt nfin=20 l=20n
Nc3b2_8 c3b2_8 bias c3b2_9 vss nmos_lvt nfin=20 l=20n
Nc3b2_9 c3b2_9 bias c3b2_10 vss nmos_lvt nfin=20 l=20n
Nc3b2_10 c3b2_10 bias vss vss nmos_lvt nfin=20 l=20n
Nen3_b1 tail3 trim3_1 c3b1_0 vss nmos_lvt nfin=10 l=20n
Nc3b1_0 c3b1_0 bias c3b1_1 vss nmos_lvt nfin=10 l=20n
Nc3b1_1 c3b1_1 bias c3b1_2 vss nmos_lvt nfin=10 l=20n
Nc3b1_2 c3b1_2 bias c3b1_3 vss nmos_lvt nfin=10 l=20n
Nc3b1_3 c3b1_3 bias c3b1_4 vss nmos_lvt nfin=10 l=20n
Nc3b1_4 c3b1_4 bias c3b1_5 vss nmos_lvt nfin=10 l=20n
Nc3b1_5 c3b1_5 bias c3b1_6 vss nmos_lvt nfin=10 l=20n
Nc3b1_6 c3b1_6 bias c3b1_7 vss nmos_lvt nfin=10 l=20n
Nc3b1_7 c3b1_7 bias c3b1_8 vss nmos_lvt nfin=10 l=20n
Nc3b1_8 c3b1_8 bias c3b1_9 vss nmos_lvt nfin=10 l=20n
Nc3b1_9 c3b1_9 bias c3b1_10 vss nmos_lvt nfin=10 l=20n
Nc3b1_10 c3b1_10 bias vss vss nmos_lvt nfin=10 l=20n
Nen3_b0 tail3 trim3_0 c3b0_0 vss nmos_lvt nfin=5 l=20n
Nc3b0_0 c3b0_0 bias c3b0_1 vss nmos_lvt nfin=5 l=20n
Nc3b0_1 c3b0_1 bias c3b0_2 vss nmos_lvt nfin=5 l=20n
Nc3b0_2 c3b0_2 bias c3b0_3 vss nmos_lvt nfin=5 l=20n
Nc3b0_3 c3b0_3 bias c3b0_4 vss nmos_lvt nfin=5 l=20n
Nc3b0_4 c3b0_4 bias c3b0_5 vss nmos_lvt nfin=5 l=20n
Nc3b0_5 c3b0_5 bias c3b0_6 vss nmos_lvt nfin=5 l=20n
Nc3b0_6 c3b0_6 bias c3b0_7 vss nmos_lvt nfin=5 l=20n
Nc3b0_7 c3b0_7 bias c3b0_8 vss nmos_lvt nfin=5 l=20n
Nc3b0_8 c3b0_8 bias c3b0_9 vss nmos_lvt nfin=5 l=20n
Nc3b0_9 c3b0_9 bias c3b0_10 vss nmos_lvt nfin=5 l=20n
Nc3b0_10 c3b0_10 bias vss vss nmos_lvt nfin=5 l=20n

* wire load
Cw_bias bias vss {0.15f*wire*cfactor}
Cw_gp1 gp1 vss {0.15f*wire*cfactor}
Cw_gn1 gn1 vss {0.15f*wire*cfactor}
Cw_pre1 pre1 vss {0.15f*wire*cfactor}
Cw_pretail1 pretail1 vss {0.15f*wire*cfactor}
Cw_tail1 tail1 vss {0.15f*wire*cfactor}
Cw_fix1 fix1 vss {0.15f*wire*cfactor}
Cw_or1_mid or1_mid vss {0.15f*wire*cfactor}
Cw_nor1 nor1 vss {0.15f*wire*cfactor}
Cw_en1_u1 en1_u1 vss {0.15f*wire*cfactor}
Cw_nand1 nand1 vss {0.15f*wire*cfactor}
Cw_and1_mid and1_mid vss {0.15f*wire*cfactor}
Cw_en1_u3 en1_u3 vss {0.15f*wire*cfactor}
Cw_c1u1_0 c1u1_0 vss {0.15f*wire*cfactor}
Cw_c1u1_1 c1u1_1 vss {0.15f*wire*cfactor}
Cw_c1u1_2 c1u1_2 vss {0.15f*wire*cfactor}
Cw_c1u1_3 c1u1_3 vss {0.15f*wire*cfactor}
Cw_c1u1_4 c1u1_4 vss {0.15f*wire*cfactor}
Cw_c1u1_5 c1u1_5 vss {0.15f*wire*cfactor}
Cw_c1u1_6 c1u1_6 vss {0.15f*wire*cfactor}
Cw_c1u1_7 c1u1_7 vss {0.15f*wire*cfactor}
Cw_c1u1_8 c1u1_8 vss {0.15f*wire*cfactor}
Cw_c1u1_9 c1u1_9 vss {0.15f*wire*cfactor}
Cw_c1u1_10 c1u1_10 vss {0.15f*wire*cfactor}
Cw_c1u2_0 c1u2_0 vss {0.15f*wire*cfactor}
Cw_c1u2_1 c1u2_1 vss {0.15f*wire*cfactor}
Cw_c1u2_2 c1u2_2 vss {0.15f*wire*cfactor}
Cw_c1u2_3 c1u2_3 vss {0.15f*wire*cfactor}
Cw_c1u2_4 c1u2_4 vss {0.15f*wire*cfactor}
Cw_c1u2_5 c1u2_5 vss {0.15f*wire*cfactor}
Cw_c1u2_6 c1u2_6 vss {0.15f*wire*cfactor}
Cw_c1u2_7 c1u2_7 vss {0.15f*wire*cfactor}
Cw_c1u2_8 c1u2_8 vss {0.15f*wire*cfactor}
Cw_c1u2_9 c1u2_9 vss {0.15f*wire*cfactor}
Cw_c1u2_10 c1u2_10 vss {0.15f*wire*cfactor}
Cw_c1u3_0 c1u3_0 vss {0.15f*wire*cfactor}
Cw_c1u3_1 c1u3_1 vss {0.15f*wire*cfactor}
Cw_c1u3_2 c1u3_2 vss {0.15f*wire*cfactor}
Cw_c1u3_3 c1u3_3 vss {0.15f*wire*cfactor}
Cw_c1u3_4 c1u3_4 vss {0.15f*wire*cfactor}
Cw_c1u3_5 c1u3_5 vss {0.15f*wire*cfactor}
Cw_c1u3_6 c1u3_6 vss {0.15f*wire*cfactor}
Cw_c1u3_7 c1u3_7 vss {0.15f*wire*cfactor}
Cw_c1u3_8 c1u3_8 vss {0.15f*wire*cfactor}
Cw_c1u3_9 c1u3_9 vss {0.15f*wire*cfactor}
Cw_c1u3_10 c1u3_10 vss {0.15f*wire*cfactor}
Cw_c1b3_0 c1b3_0 vss {0.15f*wire*cfactor}
Cw_c1b3_1 c1b3_1 vss {0.15f*wire*cfactor}
Cw_c1b3_2 c1b3_2 vss {0.15f*wire*cfactor}
Cw_c1b3_3 c1b3_3 vss {0.15f*wire*cfactor}
Cw_c1b3_4 c1b3_4 vss {0.15f*wire*cfactor}
Cw_c1b3_5 c1b3_5 vss {0.15f*wire*cfactor}
Cw_c1b3_6 c1b3_6 vss {0.15f*wire*cfactor}
Cw_c1b3_7 c1b3_7 vss {0.15f*wire*cfactor}
Cw_c1b3_8 c1b3_8 vss {0.15f*wire*cfactor}
Cw_c1b3_9 c1b3_9 vss {0.15f*wire*cfactor}
Cw_c1b3_10 c1b3_10 vss {0.15f*wire*cfactor}
Cw_c1b2_0 c1b2_0 vss {0.15f*wire*cfactor}
Cw_c1b2_1 c1b2_1 vss {0.15f*wire*cfactor}
Cw_c1b2_2 c1b2_2 vss {0.15f*wire*cfactor}
Cw_c1b2_3 c1b2_3 vss {0.15f*wire*cfactor}
Cw_c1b2_4 c1b2_4 vss {0.15f*wire*cfactor}
Cw_c1b2_5 c1b2_5 vss {0.15f*wire*cfactor}
Cw_c1b2_6 c1b2_6 vss {0.15f*wire*cfactor}
Cw_c1b2_7 c1b2_7 vss {0.15f*wire*cfactor}
Cw_c1b2_8 c1b2_8 vss {0.15f*wire*cfactor}
Cw_c1b2_9 c1b2_9 vss {0.15f*wire*cfactor}
Cw_c1b2_10 c1b2_10 vss {0.15f*wire*cfactor}
Cw_c1b1_0 c1b1_0 vss {0.15f*wire*cfactor}
Cw_c1b1_1 c1b1_1 vss {0.15f*wire*cfactor}
Cw_c1b1_2 c1b1_2 vss {0.15f*wire*cfactor}
Cw_c1b1_3 c1b1_3 vss {0.15f*wire*cfactor}
Cw_c1b1_4 c1b1_4 vss {0.15f*wire*cfactor}
Cw_c1b1_5 c1b1_5 vss {0.15f*wire*cfactor}
Cw_c1b1_6 c1b1_6 vss {0.15f*wire*cfactor}
Cw_c1b1_7 c1b1_7 vss {0.15f*wire*cfactor}
Cw_c1b1_8 c1b1_8 vss {0.15f*wire*cfactor}
Cw_c1b1_9 c1b1_9 vss {0.15f*wire*cfactor}
Cw_c1b1_10 c1b1_10 vss {0.15f*wire*cfactor}
Cw_c1b0_0 c1b0_0 vss {0.15f*wire*cfactor}
Cw_c1b0_1 c1b0_1 vss {0.15f*wire*cfactor}
Cw_c1b0_2 c1b0_2 vss {0.15f*wire*cfactor}
Cw_c1b0_3 c1b0_3 vss {0.15f*wire*cfactor}
Cw_c1b0_4 c1b0_4 vss {0.15f*wire*cfactor}
Cw_c1b0_5 c1b0_5 vss {0.15f*wire*cfactor}
Cw_c1b0_6 c1b0_6 vss {0.15f*wire*cfactor}
Cw_c1b0_7 c1b0_7 vss {0.15f*wire*cfactor}
Cw_c1b0_8 c1b0_8 vss {0.15f*wire*cfactor}
Cw_c1b0_9 c1b0_9 vss {0.15f*wire*cfactor}
Cw_c1b0_10 c1b0_10 vss {0.15f*wire*cfactor}
Cw_gp2 gp2 vss {0.15f*wire*cfactor}
Cw_gn2 gn2 vss {0.15f*wire*cfactor}
Cw_pre2 pre2 vss {0.15f*wire*cfactor}
Cw_pretail2 pretail2 vss {0.15f*wire*cfactor}
Cw_tail2 tail2 vss {0.15f*wire*cfactor}
Cw_fix2 fix2 vss {0.15f*wire*cfactor}
Cw_or2_mid or2_mid vss {0.15f*wire*cfactor}
Cw_nor2 nor2 vss {0.15f*wire*cfactor}
Cw_en2_u1 en2_u1 vss {0.15f*wire*cfactor}
Cw_nand2 nand2 vss {0.15f*wire*cfactor}
Cw_and2_mid and2_mid vss {0.15f*wire*cfactor}
Cw_en2_u3 en2_u3 vss {0.15f*wire*cfactor}
Cw_c2u1_0 c2u1_0 vss {0.15f*wire*cfactor}
Cw_c2u1_1 c2u1_1 vss {0.15f*wire*cfactor}
Cw_c2u1_2 c2u1_2 vss {0.15f*wire*cfactor}
Cw_c2u1_3 c2u1_3 vss {0.15f*wire*cfactor}
Cw_c2u1_4 c2u1_4 vss {0.15f*wire*cfactor}
Cw_c2u1_5 c2u1_5 vss {0.15f*wire*cfactor}
Cw_c2u1_6 c2u1_6 vss {0.15f*wire*cfactor}
Cw_c2u1_7 c2u1_7 vss {0.15f*wire*cfactor}
Cw_c2u1_8 c2u1_8 vss {0.15f*wire*cfactor}
Cw_c2u1_9 c2u1_9 vss {0.15f*wire*cfactor}
Cw_c2u1_10 c2u1_10 vss {0.15f*wire*cfactor}
Cw_c2u2_0 c2u2_0 vss {0.15f*wire*cfactor}
Cw_c2u2_1 c2u2_1 vss {0.15f*wire*cfactor}
Cw_c2u2_2 c2u2_2 vss {0.15f*wire*cfactor}
Cw_c2u2_3 c2u2_3 vss {0.15f*wire*cfactor}
Cw_c2u2_4 c2u2_4 vss {0.15f*wire*cfactor}
Cw_c2u2_5 c2u2_5 vss {0.15f*wire*cfactor}
Cw_c2u2_6 c2u2_6 vss {0.15f*wire*cfactor}
Cw_c2u2_7 c2u2_7 vss {0.15f*wire*cfactor}
Cw_c2u2_8 c2u2_8 vss {0.15f*wire*cfactor}
Cw_c2u2_9 c2u2_9 vss {0.15f*wire*cfactor}
Cw_c2u2_10 c2u2_10 vss {0.15f*wire*cfactor}
Cw_c2u3_0 c2u3_0 vss {0.15f*wire*cfactor}
Cw_c2u3_1 c2u3_1 vss {0.15f*wire*cfactor}
Cw_c2u3_2 c2u3_2 vss {0.15f*wire*cfactor}
Cw_c2u3_3 c2u3_3 vss {0.15f*wire*cfactor}
Cw_c2u3_4 c2u3_4 vss {0.15f*wire*cfactor}
Cw_c2u3_5 c2u3_5 vss {0.15f*wire*cfactor}
Cw_c2u3_6 c2u3_6 vss {0.15f*wire*cfactor}
Cw_c2u3_7 c2u3_7 vss {0.15f*wire*cfactor}
Cw_c2u3_8 c2u3_8 vss {0.15f*wire*cfactor}
Cw_c2u3_9 c2u3_9 vss {0.15f*wire*cfactor}
Cw_c2u3_10 c2u3_10 vss {0.15f*wire*cfactor}
Cw_c2b3_0 c2b3_0 vss {0.15f*wire*cfactor}
Cw_c2b3_1 c2b3_1 vss {0.15f*wire*cfactor}
Cw_c2b3_2 c2b3_2 vss {0.15f*wire*cfactor}
Cw_c2b3_3 c2b3_3 vss {0.15f*wire*cfactor}
Cw_c2b3_4 c2b3_4 vss {0.15f*wire*cfactor}
Cw_c2b3_5 c2b3_5 vss {0.15f*wire*cfactor}
Cw_c2b3_6 c2b3_6 vss {0.15f*wire*cfactor}
Cw_c2b3_7 c2b3_7 vss {0.15f*wire*cfactor}
Cw_c2b3_8 c2b3_8 vss {0.15f*wire*cfactor}
Cw_c2b3_9 c2b3_9 vss {0.15f*wire*cfactor}
Cw_c2b3_10 c2b3_10 vss {0.15f*wire*cfactor}
Cw_c2b2_0 c2b2_0 vss {0.15f*wire*cfactor}
Cw_c2b2_1 c2b2_1 vss {0.15f*wire*cfactor}
Cw_c2b2_2 c2b2_2 vss {0.15f*wire*cfactor}
Cw_c2b2_3 c2b2_3 vss {0.15f*wire*cfactor}
Cw_c2b2_4 c2b2_4 vss {0.15f*wire*cfactor}
Cw_c2b2_5 c2b2_5 vss {0.15f*wire*cfactor}
Cw_c2b2_6 c2b2_6 vss {0.15f*wire*cfactor}
Cw_c2b2_7 c2b2_7 vss {0.15f*wire*cfactor}
Cw_c2b2_8 c2b2_8 vss {0.15f*wire*cfactor}
Cw_c2b2_9 c2b2_9 vss {0.15f*wire*cfactor}
Cw_c2b2_10 c2b2_10 vss {0.15f*wire*cfactor}
Cw_c2b1_0 c2b1_0 vss {0.15f*wire*cfactor}
Cw_c2b1_1 c2b1_1 vss {0.15f*wire*cfactor}
Cw_c2b1_2 c2b1_2 vss {0.15f*wire*cfactor}
Cw_c2b1_3 c2b1_3 vss {0.15f*wire*cfactor}
Cw_c2b1_4 c2b1_4 vss {0.15f*wire*cfactor}
Cw_c2b1_5 c2b1_5 vss {0.15f*wire*cfactor}
Cw_c2b1_6 c2b1_6 vss {0.15f*wire*cfactor}
Cw_c2b1_7 c2b1_7 vss {0.15f*wire*cfactor}
Cw_c2b1_8 c2b1_8 vss {0.15f*wire*cfactor}
Cw_c2b1_9 c2b1_9 vss {0.15f*wire*cfactor}
Cw_c2b1_10 c2b1_10 vss {0.15f*wire*cfactor}
Cw_c2b0_0 c2b0_0 vss {0.15f*wire*cfactor}
Cw_c2b0_1 c2b0_1 vss {0.15f*wire*cfactor}
Cw_c2b0_2 c2b0_2 vss {0.15f*wire*cfactor}
Cw_c2b0_3 c2b0_3 vss {0.15f*wire*cfactor}
Cw_c2b0_4 c2b0_4 vss {0.15f*wire*cfactor}
Cw_c2b0_5 c2b0_5 vss {0.15f*wire*cfactor}
Cw_c2b0_6 c2b0_6 vss {0.15f*wire*cfactor}
Cw_c2b0_7 c2b0_7 vss {0.15f*wire*cfactor}
Cw_c2b0_8 c2b0_8 vss {0.15f*wire*cfactor}
Cw_c2b0_9 c2b0_9 vss {0.15f*wire*cfactor}
Cw_c2b0_10 c2b0_10 vss {0.15f*wire*cfactor}
Cw_gp3 gp3 vss {0.15f*wire*cfactor}
Cw_gn3 gn3 vss {0.15f*wire*cfactor}
Cw_pre3 pre3 vss {0.15f*wire*cfactor}
Cw_pretail3 pretail3 vss {0.15f*wire*cfactor}
Cw_tail3 tail3 vss {0.15f*wire*cfactor}
Cw_fix3 fix3 vss {0.15f*wire*cfactor}
Cw_or3_mid or3_mid vss {0.15f*wire*cfactor}
Cw_nor3 nor3 vss {0.15f*wire*cfactor}
Cw_en3_u1 en3_u1 vss {0.15f*wire*cfactor}
Cw_nand3 nand3 vss {0.15f*wire*cfactor}
Cw_and3_mid and3_mid vss {0.15f*wire*cfactor}
Cw_en3_u3 en3_u3 vss {0.15f*wire*cfactor}
Cw_c3u1_0 c3u1_0 vss {0.15f*wire*cfactor}
Cw_c3u1_1 c3u1_1 vss {0.15f*wire*cfactor}
Cw_c3u1_2 c3u1_2 vss {0.15f*wire*cfactor}
Cw_c3u1_3 c3u1_3 vss {0.15f*wire*cfactor}
Cw_c3u1_4 c3u1_4 vss {0.15f*wire*cfactor}
Cw_c3u1_5 c3u1_5 vss {0.15f*wire*cfactor}
Cw_c3u1_6 c3u1_6 vss {0.15f*wire*cfactor}
Cw_c3u1_7 c3u1_7 vss {0.15f*wire*cfactor}
Cw_c3u1_8 c3u1_8 vss {0.15f*wire*cfactor}
Cw_c3u1_9 c3u1_9 vss {0.15f*wire*cfactor}
Cw_c3u1_10 c3u1_10 vss {0.15f*wire*cfactor}
Cw_c3u2_0 c3u2_0 vss {0.15f*wire*cfactor}
Cw_c3u2_1 c3u2_1 vss {0.15f*wire*cfactor}
Cw_c3u2_2 c3u2_2 vss {0.15f*wire*cfactor}
Cw_c3u2_3 c3u2_3 vss {0.15f*wire*cfactor}
Cw_c3u2_4 c3u2_4 vss {0.15f*wire*cfactor}
Cw_c3u2_5 c3u2_5 vss {0.15f*wire*cfactor}
Cw_c3u2_6 c3u2_6 vss {0.15f*wire*cfactor}
Cw_c3u2_7 c3u2_7 vss {0.15f*wire*cfactor}
Cw_c3u2_8 c3u2_8 vss {0.15f*wire*cfactor}
Cw_c3u2_9 c3u2_9 vss {0.15f*wire*cfactor}
Cw_c3u2_10 c3u2_10 vss {0.15f*wire*cfactor}
Cw_c3u3_0 c3u3_0 vss {0.15f*wire*cfactor}
Cw_c3u3_1 c3u3_1 vss {0.15f*wire*cfactor}
Cw_c3u3_2 c3u3_2 vss {0.15f*wire*cfactor}
Cw_c3u3_3 c3u3_3 vss {0.15f*wire*cfactor}
Cw_c3u3_4 c3u3_4 vss {0.15f*wire*cfactor}
Cw_c3u3_5 c3u3_5 vss {0.15f*wire*cfactor}
Cw_c3u3_6 c3u3_6 vss {0.15f*wire*cfactor}
Cw_c3u3_7 c3u3_7 vss {0.15f*wire*cfactor}
Cw_c3u3_8 c3u3_8 vss {0.15f*wire*cfactor}
Cw_c3u3_9 c3u3_9 vss {0.15f*wire*cfactor}
Cw_c3u3_10 c3u3_10 vss {0.15f*wire*cfactor}
Cw_c3b3_0 c3b3_0 vss {0.15f*wire*cfactor}
Cw_c3b3_1 c3b3_1 vss {0.15f*wire*cfactor}
Cw_c3b3_2 c3b3_2 vss {0.15f*wire*cfactor}
Cw_c3b3_3 c3b3_3 vss {0.15f*wire*cfactor}
Cw_c3b3_4 c3b3_4 vss {0.15f*wire*cfactor}
Cw_c3b3_5 c3b3_5 vss {0.15f*wire*cfactor}
Cw_c3b3_6 c3b3_6 vss {0.15f*wire*cfactor}
Cw_c3b3_7 c3b3_7 vss {0.15f*wire*cfactor}
Cw_c3b3_8 c3b3_8 vss {0.15f*wire*cfactor}
Cw_c3b3_9 c3b3_9 vss {0.15f*wire*cfactor}
Cw_c3b3_10 c3b3_10 vss {0.15f*wire*cfactor}
Cw_c3b2_0 c3b2_0 vss {0.15f*wire*cfactor}
Cw_c3b2_1 c3b2_1 vss {0.15f*wire*cfactor}
Cw_c3b2_2 c3b2_2 vss {0.15f*wire*cfactor}
Cw_c3b2_3 c3b2_3 vss {0.15f*wire*cfactor}
Cw_c3b2_4 c3b2_4 vss {0.15f*wire*cfactor}
Cw_c3b2_5 c3b2_5 vss {0.15f*wire*cfactor}
Cw_c3b2_6 c3b2_6 vss {0.15f*wire*cfactor}
Cw_c3b2_7 c3b2_7 vss {0.15f*wire*cfactor}
Cw_c3b2_8 c3b2_8 vss {0.15f*wire*cfactor}
Cw_c3b2_9 c3b2_9 vss {0.15f*wire*cfactor}
Cw_c3b2_10 c3b2_10 vss {0.15f*wire*cfactor}
Cw_c3b1_0 c3b1_0 vss {0.15f*wire*cfactor}
Cw_c3b1_1 c3b1_1 vss {0.15f*wire*cfactor}
Cw_c3b1_2 c3b1_2 vss {0.15f*wire*cfactor}
Cw_c3b1_3 c3b1_3 vss {0.15f*wire*cfactor}
Cw_c3b1_4 c3b1_4 vss {0.15f*wire*cfactor}
Cw_c3b1_5 c3b1_5 vss {0.15f*wire*cfactor}
Cw_c3b1_6 c3b1_6 vss {0.15f*wire*cfactor}
Cw_c3b1_7 c3b1_7 vss {0.15f*wire*cfactor}
Cw_c3b1_8 c3b1_8 vss {0.15f*wire*cfactor}
Cw_c3b1_9 c3b1_9 vss {0.15f*wire*cfactor}
Cw_c3b1_10 c3b1_10 vss {0.15f*wire*cfactor}
Cw_c3b0_0 c3b0_0 vss {0.15f*wire*cfactor}
Cw_c3b0_1 c3b0_1 vss {0.15f*wire*cfactor}
Cw_c3b0_2 c3b0_2 vss {0.15f*wire*cfactor}
Cw_c3b0_3 c3b0_3 vss {0.15f*wire*cfactor}
Cw_c3b0_4 c3b0_4 vss {0.15f*wire*cfactor}
Cw_c3b0_5 c3b0_5 vss {0.15f*wire*cfactor}
Cw_c3b0_6 c3b0_6 vss {0.15f*wire*cfactor}
Cw_c3b0_7 c3b0_7 vss {0.15f*wire*cfactor}
Cw_c3b0_8 c3b0_8 vss {0.15f*wire*cfactor}
Cw_c3b0_9 c3b0_9 vss {0.15f*wire*cfactor}
Cw_c3b0_10 c3b0_10 vss {0.15f*wire*cfactor}
Cw_padp padp vss {0.15f*wire*cfactor}
Cw_padn padn vss {0.15f*wire*cfactor}
.ends tx_driver
