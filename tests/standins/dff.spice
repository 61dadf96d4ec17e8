* stand-in dff: ideal flip-flop on the rising edge of ck
.subckt dff d ck ckb q qb vdd vss
abridge [d ck] [dd dck] dff_adc
aflop dd dck NULL NULL dq dqb dff_flop
aout [dq dqb] [q qb] dff_dac
.model dff_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dff_flop d_dff(clk_delay=80p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dff_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.ends dff
