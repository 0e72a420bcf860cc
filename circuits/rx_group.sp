* receiver group
.subckt rx_group vdd vss a_inp a_inn b_inp b_inn iref_rx
+ a_ref1rp a_ref1rn a_ref2rp a_ref2rn a_ref3rp a_ref3rn a_ref1fp a_ref1fn a_ref2fp a_ref2fn a_ref3fp a_ref3fn
+ b_ref1rp b_ref1rn b_ref2rp b_ref2rn b_ref3rp b_ref3rn b_ref1fp b_ref1fn b_ref2fp b_ref2fn b_ref3fp b_ref3fn
+ a_q1r a_q2r a_q3r a_q1f a_q2f a_q3f b_q1r b_q2r b_q3r b_q1f b_q2f b_q3f
+ a_slicep a_slicen b_slicep b_slicen ck ckb cm1 cm2
+ params: delay_trim=2.5

* swing-referenced bias, one line a stage group
Xbias vdd vss iref_rx nbias_buffer_a nbias_buffer_b nbias_delay_a nbias_delay_b nbias_clock rx_bias

* terminations and common modes
Xterma vdd a_inp a_inn cm1 rx_termination
Xtermb vdd b_inp b_inn cm2 rx_termination

* data paths
Xbuffera vdd vss a_inp a_inn nbias_buffer_a a_ctlep a_ctlen rx_data_buffer
Xdelaya vdd vss a_ctlep a_ctlen nbias_delay_a a_slicep a_slicen rx_delay_match trim={delay_trim}
Xbufferb vdd vss b_inp b_inn nbias_buffer_b b_ctlep b_ctlen rx_data_buffer
Xdelayb vdd vss b_ctlep b_ctlen nbias_delay_b b_slicep b_slicen rx_delay_match trim={delay_trim}

* forwarded clock from CM1 - CM2
Xclockbuffer vdd vss cm1 cm2 nbias_clock ckp ckn rx_clock_buffer
Xcmos vdd vss ckp ckn ck ckb rx_cml_to_cmos

* slicers, three on each clock edge, each with its own threshold
Xa_slicer1r vdd vss a_slicep a_slicen a_ref1rp a_ref1rn ck a_q1r a_qb1r rx_slicer
Xa_slicer2r vdd vss a_slicep a_slicen a_ref2rp a_ref2rn ck a_q2r a_qb2r rx_slicer
Xa_slicer3r vdd vss a_slicep a_slicen a_ref3rp a_ref3rn ck a_q3r a_qb3r rx_slicer
Xa_slicer1f vdd vss a_slicep a_slicen a_ref1fp a_ref1fn ckb a_q1f a_qb1f rx_slicer
Xa_slicer2f vdd vss a_slicep a_slicen a_ref2fp a_ref2fn ckb a_q2f a_qb2f rx_slicer
Xa_slicer3f vdd vss a_slicep a_slicen a_ref3fp a_ref3fn ckb a_q3f a_qb3f rx_slicer
Xb_slicer1r vdd vss b_slicep b_slicen b_ref1rp b_ref1rn ck b_q1r b_qb1r rx_slicer
Xb_slicer2r vdd vss b_slicep b_slicen b_ref2rp b_ref2rn ck b_q2r b_qb2r rx_slicer
Xb_slicer3r vdd vss b_slicep b_slicen b_ref3rp b_ref3rn ck b_q3r b_qb3r rx_slicer
Xb_slicer1f vdd vss b_slicep b_slicen b_ref1fp b_ref1fn ckb b_q1f b_qb1f rx_slicer
Xb_slicer2f vdd vss b_slicep b_slicen b_ref2fp b_ref2fn ckb b_q2f b_qb2f rx_slicer
Xb_slicer3f vdd vss b_slicep b_slicen b_ref3fp b_ref3fn ckb b_q3f b_qb3f rx_slicer

* wire loads
Cw_nbias_buffer_a nbias_buffer_a vss {0.15f*wire*cfactor}
Cw_nbias_buffer_b nbias_buffer_b vss {0.15f*wire*cfactor}
Cw_nbias_delay_a nbias_delay_a vss {0.15f*wire*cfactor}
Cw_nbias_delay_b nbias_delay_b vss {0.15f*wire*cfactor}
Cw_nbias_clock nbias_clock vss {0.15f*wire*cfactor}
.ends rx_group
