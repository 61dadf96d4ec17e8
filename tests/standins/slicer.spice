* stand-in slicer: ideal comparator into a rising-edge flip-flop, 0.65 mV a trim code
.subckt slicer inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss
btrim trim vss v = u(v(t0)-0.6) + 2*u(v(t1)-0.6) + 4*u(v(t2)-0.6) + 8*u(v(t3)-0.6)
+ + 16*u(v(t4)-0.6) + 32*u(v(t5)-0.6) - 32
bcmp cmp vss v = 0.6 + 0.6 * tanh(2000 * (v(inp) - v(inn) - 0.65m * v(trim)))
abridge [cmp clk] [dcmp dclk] slicer_adc
aflop dcmp dclk NULL NULL dq dqb slicer_flop
aout [dq dqb] [q qb] slicer_dac
.model slicer_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model slicer_flop d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model slicer_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.ends slicer
