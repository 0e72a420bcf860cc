* receiver group
.subckt rx_group vdd vss a_inp a_inn b_inp b_inn
+ a_nbias_buffer a_nbias_delay b_nbias_buffer b_nbias_delay nbias_clock
+ a_ref1p a_ref1n a_ref2p a_ref2n a_ref3p a_ref3n b_ref1p b_ref1n b_ref2p b_ref2n b_ref3p b_ref3n
+ a_q1r a_q2r a_q3r a_q1f a_q2f a_q3f b_q1r b_q2r b_q3r b_q1f b_q2f b_q3f
+ a_slicep a_slicen b_slicep b_slicen ck ckb cm1 cm2
+ params: delay_trim=1

* terminations and common modes
Xterma vdd a_inp a_inn cm1 rx_termination
Xtermb vdd b_inp b_inn cm2 rx_termination

* data paths
Xbuffera vdd vss a_inp a_inn a_nbias_buffer a_ctlep a_ctlen rx_data_buffer
Xdelaya vdd vss a_ctlep a_ctlen a_nbias_delay a_slicep a_slicen rx_delay_match trim={delay_trim}
Xbufferb vdd vss b_inp b_inn b_nbias_buffer b_ctlep b_ctlen rx_data_buffer
Xdelayb vdd vss b_ctlep b_ctlen b_nbias_delay b_slicep b_slicen rx_delay_match trim={delay_trim}

* forwarded clock from CM1 - CM2
Xclockbuffer vdd vss cm1 cm2 nbias_clock ckp ckn rx_clock_buffer
Xcmos vdd vss ckp ckn ck ckb rx_cml_to_cmos

* slicers, three on each clock edge
Xa_slicer1r vdd vss a_slicep a_slicen a_ref1p a_ref1n ck a_q1r a_qb1r rx_slicer
Xa_slicer2r vdd vss a_slicep a_slicen a_ref2p a_ref2n ck a_q2r a_qb2r rx_slicer
Xa_slicer3r vdd vss a_slicep a_slicen a_ref3p a_ref3n ck a_q3r a_qb3r rx_slicer
Xa_slicer1f vdd vss a_slicep a_slicen a_ref1p a_ref1n ckb a_q1f a_qb1f rx_slicer
Xa_slicer2f vdd vss a_slicep a_slicen a_ref2p a_ref2n ckb a_q2f a_qb2f rx_slicer
Xa_slicer3f vdd vss a_slicep a_slicen a_ref3p a_ref3n ckb a_q3f a_qb3f rx_slicer
Xb_slicer1r vdd vss b_slicep b_slicen b_ref1p b_ref1n ck b_q1r b_qb1r rx_slicer
Xb_slicer2r vdd vss b_slicep b_slicen b_ref2p b_ref2n ck b_q2r b_qb2r rx_slicer
Xb_slicer3r vdd vss b_slicep b_slicen b_ref3p b_ref3n ck b_q3r b_qb3r rx_slicer
Xb_slicer1f vdd vss b_slicep b_slicen b_ref1p b_ref1n ckb b_q1f b_qb1f rx_slicer
Xb_slicer2f vdd vss b_slicep b_slicen b_ref2p b_ref2n ckb b_q2f b_qb2f rx_slicer
Xb_slicer3f vdd vss b_slicep b_slicen b_ref3p b_ref3n ckb b_q3f b_qb3f rx_slicer
.ends rx_group
