# occam_block_row: one clock; each rising edge of CLK makes the k+1
# pulses of the register through the delay chain and the pulse generators,
# which take up to about 7 ns at ss_100C_1v60. The inputs SI and SEL
# change three quarters of a period after the rising edge (as the
# simulation bench drives them, scripts/block_row_sim.tcl), when every
# pulse has ended: the register's last pulse, L1's, samples SI.
current_design occam_block_row
set clk_period 16.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_input_delay  [expr {$clk_period * 0.75}] -clock clk [get_ports {SI SEL}]
set_output_delay [expr {$clk_period * 0.1}] -clock clk [all_outputs]
