# occam_block_row: one clock; each rising edge of CLK makes the k+1
# pulses of the register through the delay chain and the pulse generators.
current_design occam_block_row
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_input_delay  [expr {$clk_period * 0.2}] -clock clk [get_ports {SI SEL}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
