current_design quelor_logic

# clk500 from div2, and the word clocks from the logic's own divider
# The divider counts from 0 out of reset, so clk250 rises on every other clk500 edge and clk125
# rises where clk250 falls (source edges 3, 7, 11), 2 ns after the clk250 edge that loads quad.
set period 2.0
create_clock -name clk500 -period $period [get_ports clk500]
create_generated_clock -name clk250 -source [get_ports clk500] -edges {1 3 5} \
  [get_pins u_core.u_deser.u_div.g_half.u_half_root/X]
create_generated_clock -name clk125 -source [get_ports clk500] -edges {3 7 11} \
  [get_pins u_core.u_deser.u_div.u_word_root/X]
set_clock_uncertainty 0.05 [all_clocks]

# pair is written only on the clk500 edges where clk250 falls, and the reset release reaches the
# divided domains while their clocks are held, so no clk500 edge launches into a divided clock's
# edge of the same instant. Hold is checked against the edge before.
set_multicycle_path -hold 1 -start -from [get_clocks clk500] -to [get_clocks {clk250 clk125}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rx_bits
# The demux output register loads on the ck edge where clk500 falls, so rx_bits change 0.94 to
# 1.01 ns after the clk500 rising edge at the logic (timing bench at the four corners).
set_input_delay -clock clk500 -max 1.10 [get_ports {rx_bits[*]}]
set_input_delay -clock clk500 -min 0.90 [get_ports {rx_bits[*]}]

# register block and codes on the word clock
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk125 -max 2.0 $word_inputs
set_input_delay -clock clk125 -min 0.2 $word_inputs
set word_outputs [get_ports {pi_data_sel[*] pi_edge_sel[*] pi_data_sign[*] pi_edge_sign[*] \
  pa_dac[*] trim_d0[*] trim_d1[*] word[*] word_valid locked timeout prbs_errors[*] reg_rdata[*]}]
set_output_delay -clock clk125 -max 2.0 $word_outputs
set_output_delay -clock clk125 -min -0.2 $word_outputs

# rst_n is asserted asynchronously and released through the synchronisers
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.02 [all_outputs]
