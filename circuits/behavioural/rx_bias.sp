* behavioural receiver bias
.subckt rx_bias vdd vss iref nbias_buffer_a nbias_buffer_b nbias_delay_a nbias_delay_b nbias_clock
Rref iref vss 4k
Rbuffera iref nbias_buffer_a 1
Rbufferb iref nbias_buffer_b 1
Rdelaya iref nbias_delay_a 1
Rdelayb iref nbias_delay_b 1
Rclock iref nbias_clock 1
.ends rx_bias
