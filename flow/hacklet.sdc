# hacklet logic constraints (ps, fF)

current_design hacklet_top

# clocks from one source, rising edges aligned
create_clock -name clk_word -period 1000 [get_ports clk_word]
create_clock -name clk_ser -period 500 [get_ports clk_ser]
set_clock_uncertainty 20 [all_clocks]

# port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

# word-clock ports, register port and decisions included
set word_inputs [get_ports {tx_word* decision* reg_addr* reg_wdata* reg_write rst_n}]
set word_outputs [get_ports {trim* phase* ref_code* reg_rdata* ready flags*}]
set_input_delay 200 -clock clk_word $word_inputs
set_output_delay 200 -clock clk_word $word_outputs

# serialiser outputs to the muxes
set_output_delay 100 -clock clk_ser [get_ports {tx_msb* tx_lsb*}]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
