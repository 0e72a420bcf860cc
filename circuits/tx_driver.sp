* PAM4 segmented output driver
.subckt tx_driver vdd vss t1p t1n t2p t2n t3p t3n
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ nbias padp padn wire=1

* wire is local, so a deck can double this block's wire loads alone

* filter the bias locally
* Every tail gate of the three segments hangs here, so the filter keeps their drain kickback
* off the shared nbias line of the pair.
Rbias nbias bias {1k*rfactor}
Cbias bias vss {0.5p*cfactor}

* segment 1 predriver
Rpre1_p vdd gp1 {500*rfactor} $ gate RC of the wide switches sets the edge
Rpre1_n vdd gn1 {500*rfactor}
Npre1_p gp1 t1p pre1 vss nmos_lvt nfin=48 l=20n
Npre1_n gn1 t1n pre1 vss nmos_lvt nfin=48 l=20n
Npretail1_a pre1 bias pretail1 vss nmos_lvt nfin=96 l=20n $ near triode at the low tail node, sized for the swing
Npretail1_b pretail1 bias vss vss nmos_lvt nfin=96 l=20n

* segment 1 output switch
* gn1 is high while t1 is high, so the current then goes to padn.
Nsw1_n padn gn1 tail1 vss nmos_lvt nfin=640 l=20n $ holds the tail near 0.31 V at full trim, ss_hot
Nsw1_p padp gp1 tail1 vss nmos_lvt nfin=640 l=20n

* segment 1 fixed tail, 0.84 I
Nfix1_a tail1 bias fix1 vss nmos_lvt nfin=152 l=20n $ 168 LSB
Nfix1_b fix1 bias vss vss nmos_lvt nfin=152 l=20n

* segment 1 trim cells, 9-high stacks of 4 fins a LSB
* The unary cells decode the top two bits in their enables: u1 is trim1_5 or trim1_4, u2 is
* trim1_5, and u3 is trim1_5 and trim1_4 in series.
* At the shared bias density a 4-fin stack must be 9 high to carry 0.5 % of I, which also
* gives 36 fin areas a LSB, above the 25 that the 1 % step needs with mismatch.
Nen1_u1_5 tail1 trim1_5 c1u1_0 vss nmos_lvt nfin=64 l=20n
Nen1_u1_4 tail1 trim1_4 c1u1_0 vss nmos_lvt nfin=64 l=20n
Nc1u1_0 c1u1_0 bias c1u1_1 vss nmos_lvt nfin=64 l=20n
Nc1u1_1 c1u1_1 bias c1u1_2 vss nmos_lvt nfin=64 l=20n
Nc1u1_2 c1u1_2 bias c1u1_3 vss nmos_lvt nfin=64 l=20n
Nc1u1_3 c1u1_3 bias c1u1_4 vss nmos_lvt nfin=64 l=20n
Nc1u1_4 c1u1_4 bias c1u1_5 vss nmos_lvt nfin=64 l=20n
Nc1u1_5 c1u1_5 bias c1u1_6 vss nmos_lvt nfin=64 l=20n
Nc1u1_6 c1u1_6 bias c1u1_7 vss nmos_lvt nfin=64 l=20n
Nc1u1_7 c1u1_7 bias c1u1_8 vss nmos_lvt nfin=64 l=20n
Nc1u1_8 c1u1_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen1_u2 tail1 trim1_5 c1u2_0 vss nmos_lvt nfin=64 l=20n
Nc1u2_0 c1u2_0 bias c1u2_1 vss nmos_lvt nfin=64 l=20n
Nc1u2_1 c1u2_1 bias c1u2_2 vss nmos_lvt nfin=64 l=20n
Nc1u2_2 c1u2_2 bias c1u2_3 vss nmos_lvt nfin=64 l=20n
Nc1u2_3 c1u2_3 bias c1u2_4 vss nmos_lvt nfin=64 l=20n
Nc1u2_4 c1u2_4 bias c1u2_5 vss nmos_lvt nfin=64 l=20n
Nc1u2_5 c1u2_5 bias c1u2_6 vss nmos_lvt nfin=64 l=20n
Nc1u2_6 c1u2_6 bias c1u2_7 vss nmos_lvt nfin=64 l=20n
Nc1u2_7 c1u2_7 bias c1u2_8 vss nmos_lvt nfin=64 l=20n
Nc1u2_8 c1u2_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen1_u3_5 tail1 trim1_5 c1u3_en vss nmos_lvt nfin=64 l=20n
Nen1_u3_4 c1u3_en trim1_4 c1u3_0 vss nmos_lvt nfin=64 l=20n
Nc1u3_0 c1u3_0 bias c1u3_1 vss nmos_lvt nfin=64 l=20n
Nc1u3_1 c1u3_1 bias c1u3_2 vss nmos_lvt nfin=64 l=20n
Nc1u3_2 c1u3_2 bias c1u3_3 vss nmos_lvt nfin=64 l=20n
Nc1u3_3 c1u3_3 bias c1u3_4 vss nmos_lvt nfin=64 l=20n
Nc1u3_4 c1u3_4 bias c1u3_5 vss nmos_lvt nfin=64 l=20n
Nc1u3_5 c1u3_5 bias c1u3_6 vss nmos_lvt nfin=64 l=20n
Nc1u3_6 c1u3_6 bias c1u3_7 vss nmos_lvt nfin=64 l=20n
Nc1u3_7 c1u3_7 bias c1u3_8 vss nmos_lvt nfin=64 l=20n
Nc1u3_8 c1u3_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen1_b3 tail1 trim1_3 c1b3_0 vss nmos_lvt nfin=32 l=20n
Nc1b3_0 c1b3_0 bias c1b3_1 vss nmos_lvt nfin=32 l=20n
Nc1b3_1 c1b3_1 bias c1b3_2 vss nmos_lvt nfin=32 l=20n
Nc1b3_2 c1b3_2 bias c1b3_3 vss nmos_lvt nfin=32 l=20n
Nc1b3_3 c1b3_3 bias c1b3_4 vss nmos_lvt nfin=32 l=20n
Nc1b3_4 c1b3_4 bias c1b3_5 vss nmos_lvt nfin=32 l=20n
Nc1b3_5 c1b3_5 bias c1b3_6 vss nmos_lvt nfin=32 l=20n
Nc1b3_6 c1b3_6 bias c1b3_7 vss nmos_lvt nfin=32 l=20n
Nc1b3_7 c1b3_7 bias c1b3_8 vss nmos_lvt nfin=32 l=20n
Nc1b3_8 c1b3_8 bias vss vss nmos_lvt nfin=32 l=20n
Nen1_b2 tail1 trim1_2 c1b2_0 vss nmos_lvt nfin=16 l=20n
Nc1b2_0 c1b2_0 bias c1b2_1 vss nmos_lvt nfin=16 l=20n
Nc1b2_1 c1b2_1 bias c1b2_2 vss nmos_lvt nfin=16 l=20n
Nc1b2_2 c1b2_2 bias c1b2_3 vss nmos_lvt nfin=16 l=20n
Nc1b2_3 c1b2_3 bias c1b2_4 vss nmos_lvt nfin=16 l=20n
Nc1b2_4 c1b2_4 bias c1b2_5 vss nmos_lvt nfin=16 l=20n
Nc1b2_5 c1b2_5 bias c1b2_6 vss nmos_lvt nfin=16 l=20n
Nc1b2_6 c1b2_6 bias c1b2_7 vss nmos_lvt nfin=16 l=20n
Nc1b2_7 c1b2_7 bias c1b2_8 vss nmos_lvt nfin=16 l=20n
Nc1b2_8 c1b2_8 bias vss vss nmos_lvt nfin=16 l=20n
Nen1_b1 tail1 trim1_1 c1b1_0 vss nmos_lvt nfin=8 l=20n
Nc1b1_0 c1b1_0 bias c1b1_1 vss nmos_lvt nfin=8 l=20n
Nc1b1_1 c1b1_1 bias c1b1_2 vss nmos_lvt nfin=8 l=20n
Nc1b1_2 c1b1_2 bias c1b1_3 vss nmos_lvt nfin=8 l=20n
Nc1b1_3 c1b1_3 bias c1b1_4 vss nmos_lvt nfin=8 l=20n
Nc1b1_4 c1b1_4 bias c1b1_5 vss nmos_lvt nfin=8 l=20n
Nc1b1_5 c1b1_5 bias c1b1_6 vss nmos_lvt nfin=8 l=20n
Nc1b1_6 c1b1_6 bias c1b1_7 vss nmos_lvt nfin=8 l=20n
Nc1b1_7 c1b1_7 bias c1b1_8 vss nmos_lvt nfin=8 l=20n
Nc1b1_8 c1b1_8 bias vss vss nmos_lvt nfin=8 l=20n
Nen1_b0 tail1 trim1_0 c1b0_0 vss nmos_lvt nfin=4 l=20n
Nc1b0_0 c1b0_0 bias c1b0_1 vss nmos_lvt nfin=4 l=20n
Nc1b0_1 c1b0_1 bias c1b0_2 vss nmos_lvt nfin=4 l=20n
Nc1b0_2 c1b0_2 bias c1b0_3 vss nmos_lvt nfin=4 l=20n
Nc1b0_3 c1b0_3 bias c1b0_4 vss nmos_lvt nfin=4 l=20n
Nc1b0_4 c1b0_4 bias c1b0_5 vss nmos_lvt nfin=4 l=20n
Nc1b0_5 c1b0_5 bias c1b0_6 vss nmos_lvt nfin=4 l=20n
Nc1b0_6 c1b0_6 bias c1b0_7 vss nmos_lvt nfin=4 l=20n
Nc1b0_7 c1b0_7 bias c1b0_8 vss nmos_lvt nfin=4 l=20n
Nc1b0_8 c1b0_8 bias vss vss nmos_lvt nfin=4 l=20n

* segment 2 predriver
Rpre2_p vdd gp2 {500*rfactor}
Rpre2_n vdd gn2 {500*rfactor}
Npre2_p gp2 t2p pre2 vss nmos_lvt nfin=48 l=20n
Npre2_n gn2 t2n pre2 vss nmos_lvt nfin=48 l=20n
Npretail2_a pre2 bias pretail2 vss nmos_lvt nfin=96 l=20n
Npretail2_b pretail2 bias vss vss nmos_lvt nfin=96 l=20n

* segment 2 output switch
Nsw2_n padn gn2 tail2 vss nmos_lvt nfin=640 l=20n
Nsw2_p padp gp2 tail2 vss nmos_lvt nfin=640 l=20n

* segment 2 fixed tail, 0.84 I
Nfix2_a tail2 bias fix2 vss nmos_lvt nfin=152 l=20n
Nfix2_b fix2 bias vss vss nmos_lvt nfin=152 l=20n

* segment 2 trim cells, 9-high stacks of 4 fins a LSB
Nen2_u1_5 tail2 trim2_5 c2u1_0 vss nmos_lvt nfin=64 l=20n
Nen2_u1_4 tail2 trim2_4 c2u1_0 vss nmos_lvt nfin=64 l=20n
Nc2u1_0 c2u1_0 bias c2u1_1 vss nmos_lvt nfin=64 l=20n
Nc2u1_1 c2u1_1 bias c2u1_2 vss nmos_lvt nfin=64 l=20n
Nc2u1_2 c2u1_2 bias c2u1_3 vss nmos_lvt nfin=64 l=20n
Nc2u1_3 c2u1_3 bias c2u1_4 vss nmos_lvt nfin=64 l=20n
Nc2u1_4 c2u1_4 bias c2u1_5 vss nmos_lvt nfin=64 l=20n
Nc2u1_5 c2u1_5 bias c2u1_6 vss nmos_lvt nfin=64 l=20n
Nc2u1_6 c2u1_6 bias c2u1_7 vss nmos_lvt nfin=64 l=20n
Nc2u1_7 c2u1_7 bias c2u1_8 vss nmos_lvt nfin=64 l=20n
Nc2u1_8 c2u1_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen2_u2 tail2 trim2_5 c2u2_0 vss nmos_lvt nfin=64 l=20n
Nc2u2_0 c2u2_0 bias c2u2_1 vss nmos_lvt nfin=64 l=20n
Nc2u2_1 c2u2_1 bias c2u2_2 vss nmos_lvt nfin=64 l=20n
Nc2u2_2 c2u2_2 bias c2u2_3 vss nmos_lvt nfin=64 l=20n
Nc2u2_3 c2u2_3 bias c2u2_4 vss nmos_lvt nfin=64 l=20n
Nc2u2_4 c2u2_4 bias c2u2_5 vss nmos_lvt nfin=64 l=20n
Nc2u2_5 c2u2_5 bias c2u2_6 vss nmos_lvt nfin=64 l=20n
Nc2u2_6 c2u2_6 bias c2u2_7 vss nmos_lvt nfin=64 l=20n
Nc2u2_7 c2u2_7 bias c2u2_8 vss nmos_lvt nfin=64 l=20n
Nc2u2_8 c2u2_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen2_u3_5 tail2 trim2_5 c2u3_en vss nmos_lvt nfin=64 l=20n
Nen2_u3_4 c2u3_en trim2_4 c2u3_0 vss nmos_lvt nfin=64 l=20n
Nc2u3_0 c2u3_0 bias c2u3_1 vss nmos_lvt nfin=64 l=20n
Nc2u3_1 c2u3_1 bias c2u3_2 vss nmos_lvt nfin=64 l=20n
Nc2u3_2 c2u3_2 bias c2u3_3 vss nmos_lvt nfin=64 l=20n
Nc2u3_3 c2u3_3 bias c2u3_4 vss nmos_lvt nfin=64 l=20n
Nc2u3_4 c2u3_4 bias c2u3_5 vss nmos_lvt nfin=64 l=20n
Nc2u3_5 c2u3_5 bias c2u3_6 vss nmos_lvt nfin=64 l=20n
Nc2u3_6 c2u3_6 bias c2u3_7 vss nmos_lvt nfin=64 l=20n
Nc2u3_7 c2u3_7 bias c2u3_8 vss nmos_lvt nfin=64 l=20n
Nc2u3_8 c2u3_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen2_b3 tail2 trim2_3 c2b3_0 vss nmos_lvt nfin=32 l=20n
Nc2b3_0 c2b3_0 bias c2b3_1 vss nmos_lvt nfin=32 l=20n
Nc2b3_1 c2b3_1 bias c2b3_2 vss nmos_lvt nfin=32 l=20n
Nc2b3_2 c2b3_2 bias c2b3_3 vss nmos_lvt nfin=32 l=20n
Nc2b3_3 c2b3_3 bias c2b3_4 vss nmos_lvt nfin=32 l=20n
Nc2b3_4 c2b3_4 bias c2b3_5 vss nmos_lvt nfin=32 l=20n
Nc2b3_5 c2b3_5 bias c2b3_6 vss nmos_lvt nfin=32 l=20n
Nc2b3_6 c2b3_6 bias c2b3_7 vss nmos_lvt nfin=32 l=20n
Nc2b3_7 c2b3_7 bias c2b3_8 vss nmos_lvt nfin=32 l=20n
Nc2b3_8 c2b3_8 bias vss vss nmos_lvt nfin=32 l=20n
Nen2_b2 tail2 trim2_2 c2b2_0 vss nmos_lvt nfin=16 l=20n
Nc2b2_0 c2b2_0 bias c2b2_1 vss nmos_lvt nfin=16 l=20n
Nc2b2_1 c2b2_1 bias c2b2_2 vss nmos_lvt nfin=16 l=20n
Nc2b2_2 c2b2_2 bias c2b2_3 vss nmos_lvt nfin=16 l=20n
Nc2b2_3 c2b2_3 bias c2b2_4 vss nmos_lvt nfin=16 l=20n
Nc2b2_4 c2b2_4 bias c2b2_5 vss nmos_lvt nfin=16 l=20n
Nc2b2_5 c2b2_5 bias c2b2_6 vss nmos_lvt nfin=16 l=20n
Nc2b2_6 c2b2_6 bias c2b2_7 vss nmos_lvt nfin=16 l=20n
Nc2b2_7 c2b2_7 bias c2b2_8 vss nmos_lvt nfin=16 l=20n
Nc2b2_8 c2b2_8 bias vss vss nmos_lvt nfin=16 l=20n
Nen2_b1 tail2 trim2_1 c2b1_0 vss nmos_lvt nfin=8 l=20n
Nc2b1_0 c2b1_0 bias c2b1_1 vss nmos_lvt nfin=8 l=20n
Nc2b1_1 c2b1_1 bias c2b1_2 vss nmos_lvt nfin=8 l=20n
Nc2b1_2 c2b1_2 bias c2b1_3 vss nmos_lvt nfin=8 l=20n
Nc2b1_3 c2b1_3 bias c2b1_4 vss nmos_lvt nfin=8 l=20n
Nc2b1_4 c2b1_4 bias c2b1_5 vss nmos_lvt nfin=8 l=20n
Nc2b1_5 c2b1_5 bias c2b1_6 vss nmos_lvt nfin=8 l=20n
Nc2b1_6 c2b1_6 bias c2b1_7 vss nmos_lvt nfin=8 l=20n
Nc2b1_7 c2b1_7 bias c2b1_8 vss nmos_lvt nfin=8 l=20n
Nc2b1_8 c2b1_8 bias vss vss nmos_lvt nfin=8 l=20n
Nen2_b0 tail2 trim2_0 c2b0_0 vss nmos_lvt nfin=4 l=20n
Nc2b0_0 c2b0_0 bias c2b0_1 vss nmos_lvt nfin=4 l=20n
Nc2b0_1 c2b0_1 bias c2b0_2 vss nmos_lvt nfin=4 l=20n
Nc2b0_2 c2b0_2 bias c2b0_3 vss nmos_lvt nfin=4 l=20n
Nc2b0_3 c2b0_3 bias c2b0_4 vss nmos_lvt nfin=4 l=20n
Nc2b0_4 c2b0_4 bias c2b0_5 vss nmos_lvt nfin=4 l=20n
Nc2b0_5 c2b0_5 bias c2b0_6 vss nmos_lvt nfin=4 l=20n
Nc2b0_6 c2b0_6 bias c2b0_7 vss nmos_lvt nfin=4 l=20n
Nc2b0_7 c2b0_7 bias c2b0_8 vss nmos_lvt nfin=4 l=20n
Nc2b0_8 c2b0_8 bias vss vss nmos_lvt nfin=4 l=20n

* segment 3 predriver
Rpre3_p vdd gp3 {500*rfactor}
Rpre3_n vdd gn3 {500*rfactor}
Npre3_p gp3 t3p pre3 vss nmos_lvt nfin=48 l=20n
Npre3_n gn3 t3n pre3 vss nmos_lvt nfin=48 l=20n
Npretail3_a pre3 bias pretail3 vss nmos_lvt nfin=96 l=20n
Npretail3_b pretail3 bias vss vss nmos_lvt nfin=96 l=20n

* segment 3 output switch
Nsw3_n padn gn3 tail3 vss nmos_lvt nfin=640 l=20n
Nsw3_p padp gp3 tail3 vss nmos_lvt nfin=640 l=20n

* segment 3 fixed tail, 0.84 I
Nfix3_a tail3 bias fix3 vss nmos_lvt nfin=152 l=20n
Nfix3_b fix3 bias vss vss nmos_lvt nfin=152 l=20n

* segment 3 trim cells, 9-high stacks of 4 fins a LSB
Nen3_u1_5 tail3 trim3_5 c3u1_0 vss nmos_lvt nfin=64 l=20n
Nen3_u1_4 tail3 trim3_4 c3u1_0 vss nmos_lvt nfin=64 l=20n
Nc3u1_0 c3u1_0 bias c3u1_1 vss nmos_lvt nfin=64 l=20n
Nc3u1_1 c3u1_1 bias c3u1_2 vss nmos_lvt nfin=64 l=20n
Nc3u1_2 c3u1_2 bias c3u1_3 vss nmos_lvt nfin=64 l=20n
Nc3u1_3 c3u1_3 bias c3u1_4 vss nmos_lvt nfin=64 l=20n
Nc3u1_4 c3u1_4 bias c3u1_5 vss nmos_lvt nfin=64 l=20n
Nc3u1_5 c3u1_5 bias c3u1_6 vss nmos_lvt nfin=64 l=20n
Nc3u1_6 c3u1_6 bias c3u1_7 vss nmos_lvt nfin=64 l=20n
Nc3u1_7 c3u1_7 bias c3u1_8 vss nmos_lvt nfin=64 l=20n
Nc3u1_8 c3u1_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen3_u2 tail3 trim3_5 c3u2_0 vss nmos_lvt nfin=64 l=20n
Nc3u2_0 c3u2_0 bias c3u2_1 vss nmos_lvt nfin=64 l=20n
Nc3u2_1 c3u2_1 bias c3u2_2 vss nmos_lvt nfin=64 l=20n
Nc3u2_2 c3u2_2 bias c3u2_3 vss nmos_lvt nfin=64 l=20n
Nc3u2_3 c3u2_3 bias c3u2_4 vss nmos_lvt nfin=64 l=20n
Nc3u2_4 c3u2_4 bias c3u2_5 vss nmos_lvt nfin=64 l=20n
Nc3u2_5 c3u2_5 bias c3u2_6 vss nmos_lvt nfin=64 l=20n
Nc3u2_6 c3u2_6 bias c3u2_7 vss nmos_lvt nfin=64 l=20n
Nc3u2_7 c3u2_7 bias c3u2_8 vss nmos_lvt nfin=64 l=20n
Nc3u2_8 c3u2_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen3_u3_5 tail3 trim3_5 c3u3_en vss nmos_lvt nfin=64 l=20n
Nen3_u3_4 c3u3_en trim3_4 c3u3_0 vss nmos_lvt nfin=64 l=20n
Nc3u3_0 c3u3_0 bias c3u3_1 vss nmos_lvt nfin=64 l=20n
Nc3u3_1 c3u3_1 bias c3u3_2 vss nmos_lvt nfin=64 l=20n
Nc3u3_2 c3u3_2 bias c3u3_3 vss nmos_lvt nfin=64 l=20n
Nc3u3_3 c3u3_3 bias c3u3_4 vss nmos_lvt nfin=64 l=20n
Nc3u3_4 c3u3_4 bias c3u3_5 vss nmos_lvt nfin=64 l=20n
Nc3u3_5 c3u3_5 bias c3u3_6 vss nmos_lvt nfin=64 l=20n
Nc3u3_6 c3u3_6 bias c3u3_7 vss nmos_lvt nfin=64 l=20n
Nc3u3_7 c3u3_7 bias c3u3_8 vss nmos_lvt nfin=64 l=20n
Nc3u3_8 c3u3_8 bias vss vss nmos_lvt nfin=64 l=20n
Nen3_b3 tail3 trim3_3 c3b3_0 vss nmos_lvt nfin=32 l=20n
Nc3b3_0 c3b3_0 bias c3b3_1 vss nmos_lvt nfin=32 l=20n
Nc3b3_1 c3b3_1 bias c3b3_2 vss nmos_lvt nfin=32 l=20n
Nc3b3_2 c3b3_2 bias c3b3_3 vss nmos_lvt nfin=32 l=20n
Nc3b3_3 c3b3_3 bias c3b3_4 vss nmos_lvt nfin=32 l=20n
Nc3b3_4 c3b3_4 bias c3b3_5 vss nmos_lvt nfin=32 l=20n
Nc3b3_5 c3b3_5 bias c3b3_6 vss nmos_lvt nfin=32 l=20n
Nc3b3_6 c3b3_6 bias c3b3_7 vss nmos_lvt nfin=32 l=20n
Nc3b3_7 c3b3_7 bias c3b3_8 vss nmos_lvt nfin=32 l=20n
Nc3b3_8 c3b3_8 bias vss vss nmos_lvt nfin=32 l=20n
Nen3_b2 tail3 trim3_2 c3b2_0 vss nmos_lvt nfin=16 l=20n
Nc3b2_0 c3b2_0 bias c3b2_1 vss nmos_lvt nfin=16 l=20n
Nc3b2_1 c3b2_1 bias c3b2_2 vss nmos_lvt nfin=16 l=20n
Nc3b2_2 c3b2_2 bias c3b2_3 vss nmos_lvt nfin=16 l=20n
Nc3b2_3 c3b2_3 bias c3b2_4 vss nmos_lvt nfin=16 l=20n
Nc3b2_4 c3b2_4 bias c3b2_5 vss nmos_lvt nfin=16 l=20n
Nc3b2_5 c3b2_5 bias c3b2_6 vss nmos_lvt nfin=16 l=20n
Nc3b2_6 c3b2_6 bias c3b2_7 vss nmos_lvt nfin=16 l=20n
Nc3b2_7 c3b2_7 bias c3b2_8 vss nmos_lvt nfin=16 l=20n
Nc3b2_8 c3b2_8 bias vss vss nmos_lvt nfin=16 l=20n
Nen3_b1 tail3 trim3_1 c3b1_0 vss nmos_lvt nfin=8 l=20n
Nc3b1_0 c3b1_0 bias c3b1_1 vss nmos_lvt nfin=8 l=20n
Nc3b1_1 c3b1_1 bias c3b1_2 vss nmos_lvt nfin=8 l=20n
Nc3b1_2 c3b1_2 bias c3b1_3 vss nmos_lvt nfin=8 l=20n
Nc3b1_3 c3b1_3 bias c3b1_4 vss nmos_lvt nfin=8 l=20n
Nc3b1_4 c3b1_4 bias c3b1_5 vss nmos_lvt nfin=8 l=20n
Nc3b1_5 c3b1_5 bias c3b1_6 vss nmos_lvt nfin=8 l=20n
Nc3b1_6 c3b1_6 bias c3b1_7 vss nmos_lvt nfin=8 l=20n
Nc3b1_7 c3b1_7 bias c3b1_8 vss nmos_lvt nfin=8 l=20n
Nc3b1_8 c3b1_8 bias vss vss nmos_lvt nfin=8 l=20n
Nen3_b0 tail3 trim3_0 c3b0_0 vss nmos_lvt nfin=4 l=20n
Nc3b0_0 c3b0_0 bias c3b0_1 vss nmos_lvt nfin=4 l=20n
Nc3b0_1 c3b0_1 bias c3b0_2 vss nmos_lvt nfin=4 l=20n
Nc3b0_2 c3b0_2 bias c3b0_3 vss nmos_lvt nfin=4 l=20n
Nc3b0_3 c3b0_3 bias c3b0_4 vss nmos_lvt nfin=4 l=20n
Nc3b0_4 c3b0_4 bias c3b0_5 vss nmos_lvt nfin=4 l=20n
Nc3b0_5 c3b0_5 bias c3b0_6 vss nmos_lvt nfin=4 l=20n
Nc3b0_6 c3b0_6 bias c3b0_7 vss nmos_lvt nfin=4 l=20n
Nc3b0_7 c3b0_7 bias c3b0_8 vss nmos_lvt nfin=4 l=20n
Nc3b0_8 c3b0_8 bias vss vss nmos_lvt nfin=4 l=20n

* wire load
Cw_bias bias vss {0.15f*wire*cfactor}
Cw_gp1 gp1 vss {0.15f*wire*cfactor}
Cw_gn1 gn1 vss {0.15f*wire*cfactor}
Cw_pre1 pre1 vss {0.15f*wire*cfactor}
Cw_pretail1 pretail1 vss {0.15f*wire*cfactor}
Cw_tail1 tail1 vss {0.15f*wire*cfactor}
Cw_fix1 fix1 vss {0.15f*wire*cfactor}
Cw_c1u1_0 c1u1_0 vss {0.15f*wire*cfactor}
Cw_c1u1_1 c1u1_1 vss {0.15f*wire*cfactor}
Cw_c1u1_2 c1u1_2 vss {0.15f*wire*cfactor}
Cw_c1u1_3 c1u1_3 vss {0.15f*wire*cfactor}
Cw_c1u1_4 c1u1_4 vss {0.15f*wire*cfactor}
Cw_c1u1_5 c1u1_5 vss {0.15f*wire*cfactor}
Cw_c1u1_6 c1u1_6 vss {0.15f*wire*cfactor}
Cw_c1u1_7 c1u1_7 vss {0.15f*wire*cfactor}
Cw_c1u1_8 c1u1_8 vss {0.15f*wire*cfactor}
Cw_c1u2_0 c1u2_0 vss {0.15f*wire*cfactor}
Cw_c1u2_1 c1u2_1 vss {0.15f*wire*cfactor}
Cw_c1u2_2 c1u2_2 vss {0.15f*wire*cfactor}
Cw_c1u2_3 c1u2_3 vss {0.15f*wire*cfactor}
Cw_c1u2_4 c1u2_4 vss {0.15f*wire*cfactor}
Cw_c1u2_5 c1u2_5 vss {0.15f*wire*cfactor}
Cw_c1u2_6 c1u2_6 vss {0.15f*wire*cfactor}
Cw_c1u2_7 c1u2_7 vss {0.15f*wire*cfactor}
Cw_c1u2_8 c1u2_8 vss {0.15f*wire*cfactor}
Cw_c1u3_en c1u3_en vss {0.15f*wire*cfactor}
Cw_c1u3_0 c1u3_0 vss {0.15f*wire*cfactor}
Cw_c1u3_1 c1u3_1 vss {0.15f*wire*cfactor}
Cw_c1u3_2 c1u3_2 vss {0.15f*wire*cfactor}
Cw_c1u3_3 c1u3_3 vss {0.15f*wire*cfactor}
Cw_c1u3_4 c1u3_4 vss {0.15f*wire*cfactor}
Cw_c1u3_5 c1u3_5 vss {0.15f*wire*cfactor}
Cw_c1u3_6 c1u3_6 vss {0.15f*wire*cfactor}
Cw_c1u3_7 c1u3_7 vss {0.15f*wire*cfactor}
Cw_c1u3_8 c1u3_8 vss {0.15f*wire*cfactor}
Cw_c1b3_0 c1b3_0 vss {0.15f*wire*cfactor}
Cw_c1b3_1 c1b3_1 vss {0.15f*wire*cfactor}
Cw_c1b3_2 c1b3_2 vss {0.15f*wire*cfactor}
Cw_c1b3_3 c1b3_3 vss {0.15f*wire*cfactor}
Cw_c1b3_4 c1b3_4 vss {0.15f*wire*cfactor}
Cw_c1b3_5 c1b3_5 vss {0.15f*wire*cfactor}
Cw_c1b3_6 c1b3_6 vss {0.15f*wire*cfactor}
Cw_c1b3_7 c1b3_7 vss {0.15f*wire*cfactor}
Cw_c1b3_8 c1b3_8 vss {0.15f*wire*cfactor}
Cw_c1b2_0 c1b2_0 vss {0.15f*wire*cfactor}
Cw_c1b2_1 c1b2_1 vss {0.15f*wire*cfactor}
Cw_c1b2_2 c1b2_2 vss {0.15f*wire*cfactor}
Cw_c1b2_3 c1b2_3 vss {0.15f*wire*cfactor}
Cw_c1b2_4 c1b2_4 vss {0.15f*wire*cfactor}
Cw_c1b2_5 c1b2_5 vss {0.15f*wire*cfactor}
Cw_c1b2_6 c1b2_6 vss {0.15f*wire*cfactor}
Cw_c1b2_7 c1b2_7 vss {0.15f*wire*cfactor}
Cw_c1b2_8 c1b2_8 vss {0.15f*wire*cfactor}
Cw_c1b1_0 c1b1_0 vss {0.15f*wire*cfactor}
Cw_c1b1_1 c1b1_1 vss {0.15f*wire*cfactor}
Cw_c1b1_2 c1b1_2 vss {0.15f*wire*cfactor}
Cw_c1b1_3 c1b1_3 vss {0.15f*wire*cfactor}
Cw_c1b1_4 c1b1_4 vss {0.15f*wire*cfactor}
Cw_c1b1_5 c1b1_5 vss {0.15f*wire*cfactor}
Cw_c1b1_6 c1b1_6 vss {0.15f*wire*cfactor}
Cw_c1b1_7 c1b1_7 vss {0.15f*wire*cfactor}
Cw_c1b1_8 c1b1_8 vss {0.15f*wire*cfactor}
Cw_c1b0_0 c1b0_0 vss {0.15f*wire*cfactor}
Cw_c1b0_1 c1b0_1 vss {0.15f*wire*cfactor}
Cw_c1b0_2 c1b0_2 vss {0.15f*wire*cfactor}
Cw_c1b0_3 c1b0_3 vss {0.15f*wire*cfactor}
Cw_c1b0_4 c1b0_4 vss {0.15f*wire*cfactor}
Cw_c1b0_5 c1b0_5 vss {0.15f*wire*cfactor}
Cw_c1b0_6 c1b0_6 vss {0.15f*wire*cfactor}
Cw_c1b0_7 c1b0_7 vss {0.15f*wire*cfactor}
Cw_c1b0_8 c1b0_8 vss {0.15f*wire*cfactor}
Cw_gp2 gp2 vss {0.15f*wire*cfactor}
Cw_gn2 gn2 vss {0.15f*wire*cfactor}
Cw_pre2 pre2 vss {0.15f*wire*cfactor}
Cw_pretail2 pretail2 vss {0.15f*wire*cfactor}
Cw_tail2 tail2 vss {0.15f*wire*cfactor}
Cw_fix2 fix2 vss {0.15f*wire*cfactor}
Cw_c2u1_0 c2u1_0 vss {0.15f*wire*cfactor}
Cw_c2u1_1 c2u1_1 vss {0.15f*wire*cfactor}
Cw_c2u1_2 c2u1_2 vss {0.15f*wire*cfactor}
Cw_c2u1_3 c2u1_3 vss {0.15f*wire*cfactor}
Cw_c2u1_4 c2u1_4 vss {0.15f*wire*cfactor}
Cw_c2u1_5 c2u1_5 vss {0.15f*wire*cfactor}
Cw_c2u1_6 c2u1_6 vss {0.15f*wire*cfactor}
Cw_c2u1_7 c2u1_7 vss {0.15f*wire*cfactor}
Cw_c2u1_8 c2u1_8 vss {0.15f*wire*cfactor}
Cw_c2u2_0 c2u2_0 vss {0.15f*wire*cfactor}
Cw_c2u2_1 c2u2_1 vss {0.15f*wire*cfactor}
Cw_c2u2_2 c2u2_2 vss {0.15f*wire*cfactor}
Cw_c2u2_3 c2u2_3 vss {0.15f*wire*cfactor}
Cw_c2u2_4 c2u2_4 vss {0.15f*wire*cfactor}
Cw_c2u2_5 c2u2_5 vss {0.15f*wire*cfactor}
Cw_c2u2_6 c2u2_6 vss {0.15f*wire*cfactor}
Cw_c2u2_7 c2u2_7 vss {0.15f*wire*cfactor}
Cw_c2u2_8 c2u2_8 vss {0.15f*wire*cfactor}
Cw_c2u3_en c2u3_en vss {0.15f*wire*cfactor}
Cw_c2u3_0 c2u3_0 vss {0.15f*wire*cfactor}
Cw_c2u3_1 c2u3_1 vss {0.15f*wire*cfactor}
Cw_c2u3_2 c2u3_2 vss {0.15f*wire*cfactor}
Cw_c2u3_3 c2u3_3 vss {0.15f*wire*cfactor}
Cw_c2u3_4 c2u3_4 vss {0.15f*wire*cfactor}
Cw_c2u3_5 c2u3_5 vss {0.15f*wire*cfactor}
Cw_c2u3_6 c2u3_6 vss {0.15f*wire*cfactor}
Cw_c2u3_7 c2u3_7 vss {0.15f*wire*cfactor}
Cw_c2u3_8 c2u3_8 vss {0.15f*wire*cfactor}
Cw_c2b3_0 c2b3_0 vss {0.15f*wire*cfactor}
Cw_c2b3_1 c2b3_1 vss {0.15f*wire*cfactor}
Cw_c2b3_2 c2b3_2 vss {0.15f*wire*cfactor}
Cw_c2b3_3 c2b3_3 vss {0.15f*wire*cfactor}
Cw_c2b3_4 c2b3_4 vss {0.15f*wire*cfactor}
Cw_c2b3_5 c2b3_5 vss {0.15f*wire*cfactor}
Cw_c2b3_6 c2b3_6 vss {0.15f*wire*cfactor}
Cw_c2b3_7 c2b3_7 vss {0.15f*wire*cfactor}
Cw_c2b3_8 c2b3_8 vss {0.15f*wire*cfactor}
Cw_c2b2_0 c2b2_0 vss {0.15f*wire*cfactor}
Cw_c2b2_1 c2b2_1 vss {0.15f*wire*cfactor}
Cw_c2b2_2 c2b2_2 vss {0.15f*wire*cfactor}
Cw_c2b2_3 c2b2_3 vss {0.15f*wire*cfactor}
Cw_c2b2_4 c2b2_4 vss {0.15f*wire*cfactor}
Cw_c2b2_5 c2b2_5 vss {0.15f*wire*cfactor}
Cw_c2b2_6 c2b2_6 vss {0.15f*wire*cfactor}
Cw_c2b2_7 c2b2_7 vss {0.15f*wire*cfactor}
Cw_c2b2_8 c2b2_8 vss {0.15f*wire*cfactor}
Cw_c2b1_0 c2b1_0 vss {0.15f*wire*cfactor}
Cw_c2b1_1 c2b1_1 vss {0.15f*wire*cfactor}
Cw_c2b1_2 c2b1_2 vss {0.15f*wire*cfactor}
Cw_c2b1_3 c2b1_3 vss {0.15f*wire*cfactor}
Cw_c2b1_4 c2b1_4 vss {0.15f*wire*cfactor}
Cw_c2b1_5 c2b1_5 vss {0.15f*wire*cfactor}
Cw_c2b1_6 c2b1_6 vss {0.15f*wire*cfactor}
Cw_c2b1_7 c2b1_7 vss {0.15f*wire*cfactor}
Cw_c2b1_8 c2b1_8 vss {0.15f*wire*cfactor}
Cw_c2b0_0 c2b0_0 vss {0.15f*wire*cfactor}
Cw_c2b0_1 c2b0_1 vss {0.15f*wire*cfactor}
Cw_c2b0_2 c2b0_2 vss {0.15f*wire*cfactor}
Cw_c2b0_3 c2b0_3 vss {0.15f*wire*cfactor}
Cw_c2b0_4 c2b0_4 vss {0.15f*wire*cfactor}
Cw_c2b0_5 c2b0_5 vss {0.15f*wire*cfactor}
Cw_c2b0_6 c2b0_6 vss {0.15f*wire*cfactor}
Cw_c2b0_7 c2b0_7 vss {0.15f*wire*cfactor}
Cw_c2b0_8 c2b0_8 vss {0.15f*wire*cfactor}
Cw_gp3 gp3 vss {0.15f*wire*cfactor}
Cw_gn3 gn3 vss {0.15f*wire*cfactor}
Cw_pre3 pre3 vss {0.15f*wire*cfactor}
Cw_pretail3 pretail3 vss {0.15f*wire*cfactor}
Cw_tail3 tail3 vss {0.15f*wire*cfactor}
Cw_fix3 fix3 vss {0.15f*wire*cfactor}
Cw_c3u1_0 c3u1_0 vss {0.15f*wire*cfactor}
Cw_c3u1_1 c3u1_1 vss {0.15f*wire*cfactor}
Cw_c3u1_2 c3u1_2 vss {0.15f*wire*cfactor}
Cw_c3u1_3 c3u1_3 vss {0.15f*wire*cfactor}
Cw_c3u1_4 c3u1_4 vss {0.15f*wire*cfactor}
Cw_c3u1_5 c3u1_5 vss {0.15f*wire*cfactor}
Cw_c3u1_6 c3u1_6 vss {0.15f*wire*cfactor}
Cw_c3u1_7 c3u1_7 vss {0.15f*wire*cfactor}
Cw_c3u1_8 c3u1_8 vss {0.15f*wire*cfactor}
Cw_c3u2_0 c3u2_0 vss {0.15f*wire*cfactor}
Cw_c3u2_1 c3u2_1 vss {0.15f*wire*cfactor}
Cw_c3u2_2 c3u2_2 vss {0.15f*wire*cfactor}
Cw_c3u2_3 c3u2_3 vss {0.15f*wire*cfactor}
Cw_c3u2_4 c3u2_4 vss {0.15f*wire*cfactor}
Cw_c3u2_5 c3u2_5 vss {0.15f*wire*cfactor}
Cw_c3u2_6 c3u2_6 vss {0.15f*wire*cfactor}
Cw_c3u2_7 c3u2_7 vss {0.15f*wire*cfactor}
Cw_c3u2_8 c3u2_8 vss {0.15f*wire*cfactor}
Cw_c3u3_en c3u3_en vss {0.15f*wire*cfactor}
Cw_c3u3_0 c3u3_0 vss {0.15f*wire*cfactor}
Cw_c3u3_1 c3u3_1 vss {0.15f*wire*cfactor}
Cw_c3u3_2 c3u3_2 vss {0.15f*wire*cfactor}
Cw_c3u3_3 c3u3_3 vss {0.15f*wire*cfactor}
Cw_c3u3_4 c3u3_4 vss {0.15f*wire*cfactor}
Cw_c3u3_5 c3u3_5 vss {0.15f*wire*cfactor}
Cw_c3u3_6 c3u3_6 vss {0.15f*wire*cfactor}
Cw_c3u3_7 c3u3_7 vss {0.15f*wire*cfactor}
Cw_c3u3_8 c3u3_8 vss {0.15f*wire*cfactor}
Cw_c3b3_0 c3b3_0 vss {0.15f*wire*cfactor}
Cw_c3b3_1 c3b3_1 vss {0.15f*wire*cfactor}
Cw_c3b3_2 c3b3_2 vss {0.15f*wire*cfactor}
Cw_c3b3_3 c3b3_3 vss {0.15f*wire*cfactor}
Cw_c3b3_4 c3b3_4 vss {0.15f*wire*cfactor}
Cw_c3b3_5 c3b3_5 vss {0.15f*wire*cfactor}
Cw_c3b3_6 c3b3_6 vss {0.15f*wire*cfactor}
Cw_c3b3_7 c3b3_7 vss {0.15f*wire*cfactor}
Cw_c3b3_8 c3b3_8 vss {0.15f*wire*cfactor}
Cw_c3b2_0 c3b2_0 vss {0.15f*wire*cfactor}
Cw_c3b2_1 c3b2_1 vss {0.15f*wire*cfactor}
Cw_c3b2_2 c3b2_2 vss {0.15f*wire*cfactor}
Cw_c3b2_3 c3b2_3 vss {0.15f*wire*cfactor}
Cw_c3b2_4 c3b2_4 vss {0.15f*wire*cfactor}
Cw_c3b2_5 c3b2_5 vss {0.15f*wire*cfactor}
Cw_c3b2_6 c3b2_6 vss {0.15f*wire*cfactor}
Cw_c3b2_7 c3b2_7 vss {0.15f*wire*cfactor}
Cw_c3b2_8 c3b2_8 vss {0.15f*wire*cfactor}
Cw_c3b1_0 c3b1_0 vss {0.15f*wire*cfactor}
Cw_c3b1_1 c3b1_1 vss {0.15f*wire*cfactor}
Cw_c3b1_2 c3b1_2 vss {0.15f*wire*cfactor}
Cw_c3b1_3 c3b1_3 vss {0.15f*wire*cfactor}
Cw_c3b1_4 c3b1_4 vss {0.15f*wire*cfactor}
Cw_c3b1_5 c3b1_5 vss {0.15f*wire*cfactor}
Cw_c3b1_6 c3b1_6 vss {0.15f*wire*cfactor}
Cw_c3b1_7 c3b1_7 vss {0.15f*wire*cfactor}
Cw_c3b1_8 c3b1_8 vss {0.15f*wire*cfactor}
Cw_c3b0_0 c3b0_0 vss {0.15f*wire*cfactor}
Cw_c3b0_1 c3b0_1 vss {0.15f*wire*cfactor}
Cw_c3b0_2 c3b0_2 vss {0.15f*wire*cfactor}
Cw_c3b0_3 c3b0_3 vss {0.15f*wire*cfactor}
Cw_c3b0_4 c3b0_4 vss {0.15f*wire*cfactor}
Cw_c3b0_5 c3b0_5 vss {0.15f*wire*cfactor}
Cw_c3b0_6 c3b0_6 vss {0.15f*wire*cfactor}
Cw_c3b0_7 c3b0_7 vss {0.15f*wire*cfactor}
Cw_c3b0_8 c3b0_8 vss {0.15f*wire*cfactor}
Cw_padp padp vss {0.15f*wire*cfactor}
Cw_padn padn vss {0.15f*wire*cfactor}
.ends tx_driver
