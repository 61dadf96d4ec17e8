current_design quelor_logic32

# clk400 from div2, and the word clock from the logic's own divider
# The divider counts from 0 out of reset, so clk200 rises on every other clk400 edge
# (source edges 1, 3, 5), as clk250 does in the 2 Gb/s build.
set period 2.5
create_clock -name clk400 -period $period [get_ports clk400]
create_generated_clock -name clk200 -source [get_ports clk400] -edges {1 3 5} \
  [get_pins u_core.u_deser.u_div.u_word_root/X]
set_clock_uncertainty 0.05 [all_clocks]

# pair and the group votes' inputs are written only on the clk400 edges where clk200 falls, and
# the reset release reaches clk200 while its clock is held, so no clk400 edge launches into a
# clk200 edge of the same instant. Hold is checked against the edge before.
set_multicycle_path -hold 1 -start -from [get_clocks clk400] -to [get_clocks clk200]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rx_bits
# The demux output register loads on the ck edge where clk400 falls, so rx_bits change half a
# clk400 period after its rising edge, plus the -0.06 to +0.01 ns that the timing bench measured
# for the same cells at 2 Gb/s, widened by 0.1 ns each way.
set_input_delay -clock clk400 -max 1.36 [get_ports {rx_bits[*]}]
set_input_delay -clock clk400 -min 1.09 [get_ports {rx_bits[*]}]

# register block and codes on the word clock, a quarter of its period each way as at 2 Gb/s
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk200 -max 1.25 $word_inputs
set_input_delay -clock clk200 -min 0.2 $word_inputs
set word_outputs [get_ports {pi_sel[*] pi_sign[*] pa_dac[*] trim_d0[*] trim_d1[*] trim_d2[*] \
  trim_d3[*] word[*] word_valid locked timeout prbs_errors[*] reg_rdata[*]}]
set_output_delay -clock clk200 -max 1.25 $word_outputs
set_output_delay -clock clk200 -min -0.2 $word_outputs

# rst_n is asserted asynchronously and released through the synchronisers
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.02 [all_outputs]
